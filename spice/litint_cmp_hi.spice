* litint_cmp_hi: upper-threshold comparator, CMP high when INP (OUT) > INM (VTH_HI), sky130A
* A 5-transistor OTA with a low-Vt NMOS pair at 1.2 V and a 2 uA tail, then an inverter whose
* pull-up copies the mirror diode and whose pull-down is a 1 uA bias unit, so it trips at stage 1's
* balance; two small inverters square the edge for the synchroniser.
.subckt litint_cmp_hi VDD VSS INP INM VBN CMP PD
* Input pair: 200 um2 each, L = 4 for the first stage's gain, which sets the input noise
* (kT / (C_X A0): 54 uV at L = 2, 40 uV now). W/L = 12.5 puts 1 uA in weak inversion
* (gm ~ 25 uS), which sets the thermal noise; low Vt, whose flicker is lower than the
* regular nfet's (15% less noise at every corner). Its V_GS (0.58 V at ss_cold) still
* leaves the pair 0.17 V of V_DS there.
XM1 X INP S VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=4 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XM2 D INM S VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=4 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
* Tail: two bias units (separate devices, each with its own mismatch), 2 uA.
XM3A S VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3B S VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Mirror: low Vt, since a regular-Vt PMOS diode (V_SG ~ 1.3 V at ss_cold) would put the
* pair's drains below their sources at 1.62 V. W/L = 1 at 1 uA: V_SG 0.82 V at ss_cold.
* 9 um2: the kit's low-Vt PMOS mismatch (10.9 mV um) times gm(mirror)/gm(pair) ~ 0.33 gives
* ~1.7 mV of offset (sigma), beside the pair's 1.1 mV; larger would load X more through
* the copy in stage 2 (the delay goes as sqrt(C_X): 4 um2 gave 0.21 us, 9 um2 0.26-0.32 us).
XM4 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM5 X D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Stage 2: pull-up equal to the mirror diode, pull-down one 1 uA bias unit (trip at balance).
XM6 Y X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM7 Y VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Output inverters: minimum width, L = 1, so that their crossover current stays below
* ~3.5 uA (ff_hot) while Y or Z passes mid-supply, and the last still drives 10 fF in ns.
XM8 Z Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM9 Z Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM10 CMP Z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM11 CMP Z VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Power-down (PD high; the bias block takes VBN, so the tail and stage 2's pull-down, to VSS):
* X to VDD turns stage 2's pull-up off, Y to VSS forces CMP low, and no inverter input is left
* floating mid-rail. L = 0.5: off, XM14 adds under 1 fF to X and leaks little into it.
XM14 X PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM15 Y PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* PD's complement, the block's own
XM12 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM13 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends litint_cmp_hi
