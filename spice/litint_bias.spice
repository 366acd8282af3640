* litint_bias: mirror bias for the litint channel (hand-written, sky130A).
* Ports: VDD VSS IBIAS VBN VBP VCN VCP VTR
*   IBIAS  1 uA sourced into the pin by the chip's reference; not self-biased.
*   VBN    gate of an NMOS unit (nfet_01v8 W=2 L=4) carrying 1 uA: tail of cmp_hi (2 units).
*          Regenerated from VBP by its own diode, so that the IBIAS pin's wiring and whatever
*          couples into it do not reach the comparator's tail directly.
*   VBP    gate of a PMOS unit  (pfet_01v8 W=8 L=8) carrying 1 uA: gain-stage load (25 units),
*          tail of cmp_lo (2 units).
*   VCN    NMOS cascode gate of the gain stage, about one Vdsat above the input device's drain.
*   VCP    PMOS cascode gate of the gain stage: holds the load at about 0.25 V of V_DS.
*   VTR    trip-point replica: an input-device slice at the gain stage's current density, diode
*          connected; it holds the middle node of the S_az T-switch near X so that the switch
*          on X sees about 0 V when it is off (DR-4).
* Units are um (the kit's scale). Every MOS has ad/as/pd/ps for a single finger with a 0.29 um
* contacted diffusion: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
* Total supply current: six legs of 1 uA (IBIAS counted at VDD): ~6 uA.
.subckt litint_bias VDD VSS IBIAS VBN VBP VCN VCP VTR
* NMOS reference diode: W/L = 0.25 puts 1 uA in strong inversion (Vov ~ 0.2 V). L = 20 (the kit's longest bin): the
* flicker current noise of a mirror at a given current falls as 1/L^2, and this chain's noise
* reaches the gain stage multiplied by the load's ratio of 25 (with L = 4 it was 93 % of the
* noise at X in .noise, and with L = 16 still the largest term; see the design notes).
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* NMOS mirror, 1 uA into the PMOS reference diode (the turnaround); same geometry as the diode.
XMN1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* PMOS reference diode, W/L = 1: Vdsat ~ 0.15 V, so the 25-unit load keeps its headroom at
* 1.62 V (OUT up to 1.25 V needs V_DS(load) + V_DSsat(cascode) <= 0.37 V). L = 8 (not 4) for
* a quarter of the flicker current noise that the load copies 25 times.
XMP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* VCN leg: a PMOS unit feeds a self-cascode: on top, a 1/25 slice of the gain stage's NMOS
* cascode (W=1.6 L=1, its current density), diode connected; below it a long, narrow NMOS
* (W=0.42 L=4) that its gate holds in triode at ~0.2 V. VCN - V_GS(cascode) then puts the input
* device's drain at ~0.2 V (0.20 to 0.22 V over the corners): saturated in weak inversion.
XMP2 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2 VCN VCN NC VSS sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMN2B NC VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* VCP leg: an NMOS unit pulls 1 uA through a PMOS self-cascode, the mirror image of the VCN
* leg: a 1/25 slice of the gain stage's PMOS cascode (W=1.6 L=1), diode connected, under a
* long, narrow PMOS (W=0.42 L=4) held in triode by the same gate: the load's V_DS is then
* about that triode drop (~0.3 V), above its V_DSsat (~0.15 V) at every corner.
XMN3 VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP3 VCP VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMP3B NP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* VBN leg: a PMOS unit into an NMOS diode equal to the reference diode.
XMP5 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN5 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 VTR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN4 VTR VTR VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=2 ad=1.86 as=1.86 pd=13.4 ps=13.4
.ends litint_bias
