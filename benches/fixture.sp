* UNABAND bench fixture (UNABAND architecture, section 6), included by every system bench, which
* adds its own input source on IN and the device under test.
* - The transducer and its front end as the pin sees them: 100 MOhm in parallel with 2 pF, IN to VSS.
* - CXDCR: a transducer's own capacitance C0 straight on IN, {c0} = 0 unless a row sets it (the
*   second review of the plan, case 2: a piezo's C0 = 1 nF with no isolating front end).
* - The output current flows through the 0 V ammeter VAMM into an nfet_01v8 diode (W/L = 10/4),
*   the next stage's mirror input.
* - VDD = {vdd}; with {ramp} = 1 it ramps from 0 V to {vdd} in {tramp} (start-up and idle-current
*   benches start from VDD = 0, so no operating point is trusted).
* - VMID = V(VDD)/2 and the TUNE2..TUNE0 levels (0 or V(VDD), from {tune}) are ideal controlled
*   sources that follow VDD and load nothing.
.param ramp=0 tramp=10u c0=0
VDD vdd 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
EMID vmid 0 vdd 0 0.5
RSRC in 0 100meg
CSRC in 0 2p
CXDCR in 0 {c0}
VAMM out outd 0
XLOAD outd outd 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
ET0 tune0 0 vdd 0 {tune - 2*floor(tune/2)}
ET1 tune1 0 vdd 0 {floor(tune/2) - 2*floor(tune/4)}
ET2 tune2 0 vdd 0 {floor(tune/4)}
