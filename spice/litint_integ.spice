* litint_integ: autozeroed cascoded-inverter integrator with its switches and phase drivers, sky130A
.subckt litint_integ VDD VSS IN OUT VREF VBP VCP VCN VTR PHI_AZ PHI_RST PHI_INT SETTLE
+ VRH PUMP_IN PUMP_REF PUMP_A

* gain stage, 25 uA
* NMOS input refers the virtual ground to VSS, as VREF is. 1280 um2: its flicker is most of the
* ramp term; a larger gate adds to C_IN through Cs faster than it takes flicker away
XM1 D1 X VSS VSS sky130_fd_pr__nfet_01v8 w=640 l=2 nf=64 ad=92.8 as=95.7 pd=658.56 ps=679.14
* weak-inversion cascode, V_DSsat ~0.1 V: OUT down to ~0.35 V with gain
XM2 OUT VCN D1 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* weak-inversion cascode, wide for a low V_DSsat: OUT up to 1.2 V at 1.62 V
XM3 OUT VCP D4 VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* load, 25 bias units in strong inversion, its gate on the sampled bias VBPF
XM4 D4 VBPF VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=8 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* load bias sampled: VBPF follows VBP while SETTLE is high (start-up, gap and the first part of
* autozero) and is held on the load's 13.6 pF gate otherwise. The autozero that follows each sample
* stores the held level, so the bias chain's noise, copied 25 times by the load, stays out of the
* ramp. The switch sits in an isolated p-well at VBPF: its junctions on the held node see no bias.
XBS VBPF STT VBP VBPF sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* half-size dummy on VBPF
XBSD VBPF STB VBPF VBPF sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* C_B 40 pF from VBPF to VDD: the held gate follows the load's drain through its intrinsic
* C_gd, which halved A at 85 C and 1.62 V; 54 pF in all holds it four times as still
XCB VBPF VDD sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=32

* capacitors, c0 the top plate
* Cf 1.00 pF as extracted: 0.954 pF of plate and ~47 fF of edge; bottom plate on F
XCF IN F sky130_fd_pr__cap_mim_m3_1 w=21.69 l=21.69
* Cs 125 pF: with C_AZ it sets the autozero sample's kT/C; leakage into X walks IN as I_x T / Cs
XCS X IN sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=100
* C_L 12.4 pF: sets the integrating loop's lag (C_IN C_L / (Cf gm)), whose spread over the corners
* is dead-time error; 20 pF spread it by 0.43 us
XCL OUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=10
* C_AZ 125 pF on OUT during autozero only: the autozero loop's noise bandwidth, without slowing
* the integrating loop. It keeps the last trip point between resets, so OUT lands near it.
XCA OZ VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=100

* phase drivers: complement, then true; they drive only switch gates. PMOS at L = 0.18: at
* L = 0.15 one off PMOS a pair leaked 57 nA at ff_hot, 0.4 uA in all, most of the power-down
* budget; at 0.18 it leaks 1.4 nA and drives 15 % less, still well under a ns into a gate
XDA1 AZB PHI_AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDA2 AZB PHI_AZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA3 AZT AZB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDA4 AZT AZB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR1 RSB PHI_RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDR2 RSB PHI_RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR3 RST RSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDR4 RST RSB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDI1 INB PHI_INT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDI2 INB PHI_INT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDI3 INT INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDI4 INT INB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDS1 STB SETTLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDS2 STB SETTLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDS3 STT STB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDS4 STT STB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S_az: T-switch X - M - OUT, M held at VTR while off (DR-4)
* XSA1, XSA3 and the dummy sit in an isolated p-well at VTR, so their junctions on X see only
* the replica error. On the substrate they leaked 1.2 pA into X at ff_hot.
XSA1 X AZT M VTR sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* OUT side: its leakage goes to OUT, which the loop drives
XSA2 M AZT OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* shunt to VTR, only fights leakage
XSA3 M AZB VTR VTR sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* half-size dummy on X
XSAD X AZB X VTR sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* S_azc: C_AZ onto OUT, a transmission gate since OUT starts an autozero anywhere in its swing.
* It has a driver of its own beside it: S_az's phase lines, run along the load's gate bar, put
* 0.5 mV on the held VBPF as autozero ended, a 1.4 % step of the load current into the ramp.
XDA5 AZB2 PHI_AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDA6 AZB2 PHI_AZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA7 AZT2 AZB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDA8 AZT2 AZB2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZA1 OUT AZT2 OZ VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XZA2 OUT AZB2 OZ VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* S_rin: IN - VREF, low Vt for ss_cold (DR-11)
* Both wells at VREF (PMOS n-well, NMOS isolated p-well), so no junction on IN sees more than the
* virtual-ground error (DR-15). W = 2: R_on (C_IN + Cs) ~90 ns.
XRI1 IN RST VREF VREF sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRI2 IN RSB VREF VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half-size dummies on IN
XRID1 IN RSB IN VREF sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRID2 IN RST IN VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S_rf: F - VREF; W = 8 brings OUT to VREF in the preset at ss_cold
XRF1 F RST VREF VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRF2 F RSB VREF VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRFD1 F RSB F VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRFD2 F RST F VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* S_fb: F - OUT, passes 0.55 to 1.25 V; in series with S_rf in the preset, so the same W
XFB1 F INT OUT VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFB2 F INB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFBD1 F INB F VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFBD2 F INT F VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Self-test charge pump (TEST, DR-24): Ct charged to VRH - VREF and emptied into IN, one packet a
* pump period (16 clocks, 2 MHz) while the ramp runs; the sequencer orders the phases. Plate A is
* driven, plate B meets IN. Into IN: A at VREF while B sits at VREF, then A to VRH with B on IN;
* out of IN: A at VRH, then A to VREF with B on IN. TEST off: B at VREF, the IN switch open.
* Ct 5.4 fF (1.5 x 1.5 um, the kit's model): 2.4 fC a packet, 0.8 % of the ramp's 300 fC
* (under 1 % with the cap corner's +17 %), 120 packets a ramp; top plate (c0) on B
XCT CTB CTA sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
* phase drivers, as the integrator's: complement, then true
XDP1 PIB PUMP_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP2 PIB PUMP_IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP3 PIT PIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP4 PIT PIB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP5 PRB PUMP_REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP6 PRB PUMP_REF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP7 PRT PRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP8 PRT PRB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP9 PAB PUMP_A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP10 PAB PUMP_A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* plate A: an inverter between VRH and VREF. The NMOS sits in the isolated p-well at VREF (on
* the substrate its V_SB of 0.9 V left V_GS 0.72 V at 1.62 V, about its Vt at ss_cold); the
* PMOS in an n-well at VDD, since a well at VREF would forward-bias its VRH source
XTA1 CTA PAB VRH VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTA2 CTA PAB VREF VREF sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* plate B to VREF; B only moves while on IN, which sits within a millivolt of VREF
XTR1 CTB PRT VREF VREF sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* S_t: plate B to IN, low Vt in the isolated p-well at VREF like S_rin, so its junctions on IN see
* only the virtual-ground error (no leakage into IN with TEST off); R_on Ct well under 1 ns.
* W = 0.84 so that the half-size dummy is a legal 0.42: it takes back half the channel charge.
XTI1 IN PIT CTB VREF sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTID IN PIB IN VREF sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Half-size dummies on plate B for both of its switches. Without them, the half of each switch's
* channel charge left on B as it opens reached IN or VREF once a cycle: 0.2 fC, a current of
* +0.4 nA on both polarities. With them, 0.03 fC or less at every corner.
XTBD CTB PIB CTB VREF sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTRD CTB PRB CTB VREF sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends litint_integ
