* unaband_core: the drawn core of UNABAND
.include cells/unaband_cccii.sp
.include cells/unaband_buffer.sp
.subckt unaband_core VDD VSS VMID IN OUT IB1

* sink reference
XMB IB1 IB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; sink reference, four units of 2/16: every sink of the core is a count of this unit, one W/L bin

* conveyor 1: follower and its X sink
XMS1 IN IB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; X1 sink I0
XMX1 D1 NC IN VSS sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 mult=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; follower as conveyor 2's, its fingers interleaved with MX2's
XMP1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=6.25 l=2 m=2 mult=2 as=1.8125 ad=1.8125 ps=13.08 pd=13.08 ; mirror a's diode alone: VDS of MX1 as MX2's

* conveyor 2, the buffer and the NC sink
XCV2 VDD VSS VMID IN ZIN IB1 unaband_cccii
XBUF VDD VSS ZIN NC OUT IB1 unaband_buffer
XMS3 NC IB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 m=5 mult=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; NC sink I3 = 1.25 I0, about I0/beta

* lead zero
* One C1 unit sits on a pfet diode fed k I0, which puts a zero of lead w0 Rz C1B into the
* integrator. The loop nodes' lag and this lead both scale as 1/I0 against f0, so one k cancels
* the lag at every code.
XMZP ZR ZR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; W/L 1: into moderate inversion with code, as the loop mirrors
XMZN ZR IB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 m=3 mult=3 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; k = 0.75

* C1 and C2
XC1A NC VSS sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2 ; C1, unit 1 of 2
XC1B NC ZR sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2 ; C1, unit 2 of 2, on the zero's diode
XC2 IN VSS sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2 m=50 mult=50 ; C2, 50 units
.ends unaband_core
