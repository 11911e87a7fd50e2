* unaband_core: the drawn core of UNABAND. Two CCCII- conveyors and the cascoded buffer form a
* grounded active inductor L = RX1*RX2*C1 at IN; C2 across it makes the current-mode second-order
* bandpass of the reference paper's eq. (8): f0 = 1/(2 pi RX sqrt(C1 C2)), Q = sqrt(C2/C1)/2,
* H0 = 1/2. Ports as the UNABAND architecture, section 3.
*   conveyor 1: Y1 = NC, X1 = IN, Z1 unused (sinks from VDD; both conveyors stay identical)
*   conveyor 2: Y2 = VMID, X2 = IN, Z2 sinks a*b*Id2 from the buffer's ZIN
*   buffer: c' into NC (the inductor's integrating node, C1), c into OUT
* Sign: from MX2's drain to NC the signal passes three mirrors (a, b, c'), odd: a positive L.
.include cells/unaband_cccii.sp
.include cells/unaband_buffer.sp
.subckt unaband_core VDD VSS VMID IN OUT IB1 IB2 IB3
XCV1 VDD VSS NC IN VDD IB1 unaband_cccii
XCV2 VDD VSS VMID IN ZIN IB2 unaband_cccii
XBUF VDD VSS ZIN NC OUT IB3 unaband_buffer
* Phase-lead zero that tracks I0: the loop nodes D2, E2 and ZIN lag by phi_e = w0*sum(C/gm), which
* makes the inductor lag and raises Q and H0 by 1/(1 - Q*phi_e) (design review, DR-2). One of
* C1's two units sits on the pfet diode MZP, fed k*I0 by MZN: Rz = n*VT/(k*I0) puts a zero in the
* integrator, a lead of w0*Rz*C1B. Both phi_e and the lead scale as 1/I0 against w0 ~ I0, so one k
* cancels the lag at every code and temperature (weak inversion). No DC current reaches IN or NC.
XMZP ZR ZR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; W/L 1: moves into moderate inversion with code as the loop mirrors do, so the lead tracks their lag
XMZN ZR IB3 VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=16 as=1.624 ad=1.624 ps=11.78 pd=11.78 ; k = 0.7: W 0.7 x 8 of the buffer's IB diode
* C1 and C2 from one array of cap_mim_m3_1 units, 23.2 um x 23.2 um (1.09 pF each at 2 fF/um2):
* C1 = 2 units, C2 = 50 units, so C2/C1 = 25 (Q = 2.5). Top plate first. The unit is smaller than
* the plan's 1.5 pF because RX = 1.23 VT/I0 here (unaband_cccii), and the bias's R = 265 kOhm:
* sqrt(C1 C2) = 12.4 pF puts f0 at TUNE=3 on 243 kHz at tt (ac run), near the geometric centre of
* the specification's 140-360 kHz.
XC1A NC VSS sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2 ; C1, unit 1 of 2
XC1B NC ZR sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2 ; C1, unit 2 of 2: bottom plate on the zero's diode
XC2 IN VSS sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2 m=50 mult=50 ; C2, 50 units (m copies them; mult sizes their one mismatch draw to the 50-unit area)
* estimated wire loads until the core is drawn (UNABAND architecture, section 8)
CWIN IN VSS 0.5p
CWNC NC VSS 0.1p
CWOUT OUT VSS 0.5p
CWZIN ZIN VSS 20f
.ends unaband_core
