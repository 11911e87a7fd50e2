* UNABAND bench fixture (UNABAND architecture, section 6). Included by every system bench after
* its own input source on IN. The transducer and its front end as the pin sees them: 100 MOhm in
* parallel with 2 pF from IN to VSS. The output current flows through the 0 V ammeter VAMM into
* an nfet_01v8 diode (W/L = 10/4), the next stage's mirror input. VMID = {vdd}/2 from an ideal
* source. TUNE2..TUNE0 are driven to 0 or {vdd} from the parameter {tune}.
VDD vdd 0 {vdd}
VMID vmid 0 {vdd/2}
RSRC in 0 100meg
CSRC in 0 2p
VAMM out outd 0
XLOAD outd outd 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
VT0 tune0 0 {vdd*(tune - 2*floor(tune/2))}
VT1 tune1 0 {vdd*(floor(tune/2) - 2*floor(tune/4))}
VT2 tune2 0 {vdd*floor(tune/4)}
XDUT vdd 0 vmid in out tune0 tune1 tune2 unaband
