* UNABAND bench fixture: transducer at PIN, output load, supplies
.param ramp=0 tramp=10u c0=47p
VDD vdd 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
EMID vmid 0 vdd 0 0.5
RXDCR pin 0 100meg
CXDCR pin 0 {c0}
VAMM out outd 0
XLOAD outd outd 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
ET0 tune0 0 vdd 0 {tune - 2*floor(tune/2)}
ET1 tune1 0 vdd 0 {floor(tune/2) - 2*floor(tune/4)}
ET2 tune2 0 vdd 0 {floor(tune/4)}
