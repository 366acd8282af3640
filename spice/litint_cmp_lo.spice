* litint_cmp_lo: lower-threshold comparator, CMP high when INP (OUT) < INM (VTH_LO), sky130A
* A 5-transistor OTA with a low-Vt PMOS pair at 0.6 V and a 2 uA tail (from VBPC), then an inverter
* whose pull-down copies the mirror diode and whose pull-up is a 1 uA bias unit, so it trips at
* stage 1's balance; a small inverter restores the sense.
.subckt litint_cmp_lo VDD VSS INP INM VBP CMP PD
* Input pair: low Vt, since a regular-Vt PMOS (V_SG ~ 1.15 V at ss_cold) at 0.6 V common
* mode leaves the tail no headroom at 1.62 V. 200 um2 each, L = 4 for the first stage's gain:
* the input noise goes as kT / (C_X A0), and L = 2 gave 61 uV against 48 uV now; W/L = 12.5
* for weak inversion (gm ~ 17-20 uS). Bulk at VDD: the body effect raises V_SG most at
* ff_hot (V_SB ~ 1.1 V), where the pair's V_SD is shortest, and least at ss_cold.
XM1 X INP S VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=4 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XM2 D INM S VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=4 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
* Tail: two bias units (separate devices, each with its own mismatch), 2 uA.
XM3A S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3B S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Mirror: W/L = 1/16, strong inversion (gm ~ 5 uS, a quarter of the pair's), so it adds
* little thermal noise; low Vt, whose flicker is lower than the regular nfet's. V_GS 0.80 V
* at ff_hot still leaves the pair 0.28 V of V_SD. Small (4 um2) so that its copy in
* stage 2 loads X lightly.
XM4 D D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5 X D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Stage 2: pull-down equal to the mirror diode, pull-up one 1 uA bias unit (trip at balance).
XM6 Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM7 Y VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Output inverter: minimum width, L = 1, so that its crossover current stays below ~3.5 uA
* (ff_hot) while Y passes mid-supply, and it still drives 10 fF in ns.
XM8 CMP Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM9 CMP Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Power-down (PD high; the bias block takes VBPC, so the tail and stage 2's pull-up, to VDD):
* X to VSS turns stage 2's pull-down off, Y to VDD forces CMP low. L = 0.5: off, XM10 adds under
* 1 fF to X and leaks little into it.
XM10 X PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM11 Y PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* PD's complement, the block's own
XM12 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM13 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends litint_cmp_lo
