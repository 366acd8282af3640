* litint_bias: mirror bias from the 1 uA IBIAS pin (not self-biased), sky130A
* Units: one PMOS unit is pfet_01v8 W=8 L=8 at 1 uA (VBP, VBPC), one NMOS unit nfet_01v8 W=2 L=4
* (VBN). Single-finger diffusions: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt litint_bias VDD VSS IBIAS VBN VBP VCN VCP VTR VBPC PD

* reference diode; L = 20 for its flicker
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* VBP: 10 units at 10 uA. The load's held gate (VBPF, 54 pF) joins this node while SETTLE is
* high: one unit's 1 uA would take about 65 us to pull it down from power-up, ten take about
* 7 us, and the diode's 1/gm then settles each sample in about 0.5 us.
XMN1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=20 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XMP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48

* VBPC: cmp_lo's tail on a diode of its own. Sharing VBP, the comparator's switching in every
* reset kicked the load's gate (13.6 pF behind ~70 kOhm, a 1 us tail), and the autozero stored
* the load current's error: 0.16 mV at X, 3.4 mV at the ramp start, at 27 C but not at -40 C.
XMN6 VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP6 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VCN: self-cascode, a 1/25 slice of the NMOS cascode over a long device in triode; puts the
* input device's drain at ~0.2 V
XMP2 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2 VCN VCN NC VSS sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMN2B NC VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VCP: the mirror image for the PMOS cascode; load V_DS ~0.25 V, room for the cascode at 1.62 V
XMN3 VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP3 VCP VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMP3B NP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VBN: cmp_hi's tail, regenerated so the IBIAS pin's wiring does not reach it
XMP5 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN5 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VTR: trip-point replica, an input-device slice at the gain stage's current density; holds
* the S_az T-switch's middle node and the isolated p-well near X (DR-4)
XMP4 VTR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN4 VTR VTR VSS VSS sky130_fd_pr__nfet_01v8 w=25.6 l=2 ad=7.42 as=7.42 pd=51.78 ps=51.78

* Power-down (PD high): the reference's gate line IBIAS to VSS (the chip's 1 uA then flows to VSS
* through XSW0, and every NMOS copy is off), PMOS gate lines to VDD, NMOS gate lines to VSS, so no
* copy draws current and the integrator's cascodes (VCN, VCP) and the comparators' tails (VBN,
* VBPC) are off. L = 0.5 throughout: off, each leaks into its line a thousandth of the leg's
* current or less at ff_hot, and speed does not matter.
XSW0 IBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW1 VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSW2 VCN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSW3 VCP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSW4 VTR PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSW5 VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSW6 VBPC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* PD's complement, a block's own; L = 0.5 so that it leaks little while static
XPI1 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPI2 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends litint_bias
