* litint_integ: autozeroed cascoded-inverter integrator (hand-written, sky130A).
* Ports: VDD VSS IN OUT VREF VBP VCP VCN VTR PHI_AZ PHI_RST PHI_INT
*
* The technique (after "Ultra-low Current Measurements with Silicon-on-sapphire Integrator
* Circuits", Culurciello, Kim, Montanaro): no input pair. A common-source NMOS (XM1) with
* cascodes and a current-source load is the whole amplifier. During autozero S_az ties X to
* OUT, so X settles at the device's own trip point and Cs stores VREF - V_trip while S_rin
* holds IN at VREF. After hold and preset the loop closes through Cf with IN at VREF.
*
*   IN --+--||Cs||-- X --[XM1..XM4 gain stage]-- OUT --+-- C_L to VSS
*        |                 S_az: X-[XSA1]-M-[XSA2]-OUT, M-[XSA3]-VTR when off (T-switch)
*        +--||Cf||-- F --[S_fb TG]-- OUT
*   S_rin: IN-VREF TG (low Vt), S_rf: F-VREF TG (low Vt); each switch has a half-size dummy,
*   drain tied to source, on its sensitive side, driven by the opposite phase.
*
* Phases (from the sequencer, 0/VDD):
*   PHI_AZ  : S_az on (X = OUT at the trip point)
*   PHI_RST : S_rin and S_rf on (IN and F at VREF: Cf cleared)
*   PHI_INT : S_fb on (loop closed through Cf)
* Local drivers: each phase goes through two inverters in this block, giving the switch gate
* (true) and the dummy and PMOS gate (complement) from edges made here, next to the switches.
*
* Units are um (the kit's scale). Diffusions as drawn (layout/litint_integ.py): 0.29 um of
* contacted diffusion on each side of a finger; a single finger has ad = as = 0.29 W and
* pd = ps = 2 (W + 0.29). The gain stage is drawn in fingers of W = 10 (nf), whose inner
* strips are shared, so their ad/as/pd/ps count each strip once. Switch devices on IN and X
* keep the single-finger form; their junctions are what the offset bench measures.
* Capacitors are cap_mim_m3_1 (2 fF/um2 plus a 0.15 um edge term): c0 is the top plate.
.subckt litint_integ VDD VSS IN OUT VREF VBP VCP VCN VTR PHI_AZ PHI_RST PHI_INT

* ---------------- gain stage (~25 uA) ----------------
* Input device on X: NMOS, so that the virtual ground refers to VSS as VREF does (a PMOS input
* refers it to VDD: 1 mV of VDD during a ramp is 7% of a full ramp). W/L = 80 puts 25 uA in
* weak inversion (gm/Id ~ 20/V, gm ~ 0.5 mS) and 320 um2 of gate holds the kit's flicker down.
XM1 D1 X VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
* NMOS cascode: W/L = 40, weak inversion (V_DSsat ~ 0.1 V) so OUT can fall to ~0.35 V with
* gain (VCN puts D1 at ~0.2 V); its
* gm ro (~50) multiplies the input device's ro.
XM2 OUT VCN D1 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* PMOS cascode: weak inversion, V_DSsat ~ 0.1 V, keeps OUT up to 1.25 V at 1.62 V with gain.
XM3 OUT VCP D4 VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* PMOS load: 25 units of the bias's pfet W=8 L=8 (25 uA), strong inversion (Vov ~ 0.15 V), so
* that its gm is well below the input device's and adds little noise; one device, not m=25, so
* that its mismatch is that of its whole area.
XM4 D4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=8 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* ---------------- capacitors ----------------
* Cf = 1.00 pF as drawn: 0.954 pF of plate, (21.69 + 0.15)^2 um2 x 2 fF/um2, and ~47 fF of edge
* that the extraction adds (0.53 fF/um). Bottom plate (c1) on F, the driven side.
XCF IN F sky130_fd_pr__cap_mim_m3_1 w=21.69 l=21.69
* Cs = 50 pF (40 units of 25 x 25 um2): >= 50 pF so that leakage into X walks IN slowly
* (I_x T / Cs) and the gate capacitance of XM1 (~2 pF) costs little of the autozero transfer.
* Top plate (c0) on X, the high-impedance side; bottom plate on IN.
XCS X IN sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=40
* C_L = 20 pF (16 units): sets the integrating loop's unity-gain frequency (~ gm/(C_IN/Cf C_L))
* well below the cascode poles, and the autozero loop's.
XCL OUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=16

* ---------------- local phase drivers ----------------
* Each: a weak first inverter (complement) and a second (true). W small: they drive only
* switch gates (~10 fF) and 2 ns edges are plenty at 8 MHz.
XDA1 AZB PHI_AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDA2 AZB PHI_AZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA3 AZT AZB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDA4 AZT AZB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR1 RSB PHI_RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDR2 RSB PHI_RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR3 RST RSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDR4 RST RSB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDI1 INB PHI_INT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDI2 INB PHI_INT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDI3 INT INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDI4 INT INB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------- S_az: T-switch X - M - OUT, M held at VTR when off ----------------
* XSA1, XSA3 and the dummy sit in an isolated p-well at VTR (deep n-well to VDD): their
* junctions on X then see only the replica error. At the substrate they leaked 1.2 pA into X at
* ff_hot, eight times the budget (DR-4). L = 0.5 for subthreshold leakage; W = 1 for R_on.
XSA1 X AZT M VTR sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* OUT side: leaks into OUT, which the loop drives
XSA2 M AZT OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* shunt to VTR while off; small, it only fights leakage
XSA3 M AZB VTR VTR sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* half-size dummy on X, opposite phase
XSAD X AZB X VTR sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------- S_rin: IN - VREF, low-Vt transmission gate ----------------
* Wells at VREF: the PMOS in its own n-well, the NMOS in an isolated p-well (deep n-well tied
* to VDD), so that every junction on IN sees only the virtual-ground error and leaks nothing
* (at ff_hot the first cut's wells at the rails leaked -5.7 pA into IN, DR-15). Low Vt for
* ss_cold (DR-11); W = 2: R_on ~ 1.2 kOhm, R_on (C_IN + Cs) ~ 90 ns against 0.25 us.
XRI1 IN RST VREF VREF sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRI2 IN RSB VREF VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half-size dummies on IN, opposite phase
XRID1 IN RSB IN VREF sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRID2 IN RST IN VREF sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------- S_rf: F - VREF, low-Vt transmission gate ----------------
* Clears Cf with both plates at VREF and holds F and OUT at VREF during preset: with S_fb in
* series and C_L it must move OUT from V_trip to VREF (~0.3 V) in 16 clocks (2 us). At W = 2
* the pair left 6.4 mV at ss_cold (tau ~ 0.5 us); W = 8 leaves 0.05 mV (offset bench).
XRF1 F RST VREF VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRF2 F RSB VREF VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRFD1 F RSB F VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRFD2 F RST F VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------- S_fb: F - OUT, low-Vt transmission gate ----------------
* Closes the loop through Cf; passes OUT from 0.55 to 1.25 V, so both devices are needed.
* In series with S_rf during preset: the same width, W = 8.
XFB1 F INT OUT VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFB2 F INB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFBD1 F INB F VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFBD2 F INT F VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends litint_integ
