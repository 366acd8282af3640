* litint_ladder: threshold ladder of the litint channel (hand-written, sky130A).
* Ports: VDD VSS VRH TP0 TP1 TP2 TP3 TP4 TN0 TN1 TN2 TN3 TN4 VTH_HI VTH_LO
*   VRH     1.35 V from the chip's reference buffer (low impedance); feeds the string, ~5 uA.
*   TP[4:0] trim code of VTH_HI, static, 0/VDD from the trim store; TN[4:0] the same for VTH_LO.
*   VTH_HI  0.9 V + swing_p, swing_p = (88 + TP) * VRH/465: 255.5 mV at code 0 to 345.5 mV at 31.
*   VTH_LO  0.9 V - swing_n, swing_n = (88 + TN) * VRH/465, same steps. Both drive comparator
*           gates only (DC); each carries a 12.7 pF MIM decap to VSS (kT/C = 18 uV rms).
* What it is: a string of 465 identical res_high_po units from VRH to VSS; one unit is one
*   trim step, 1.35 V / 465 = 2.903 mV (~1 % of the 0.3 V swing). VREF = 0.9 V = 2/3 VRH is
*   the node 310 units up, so the taps sit symmetrically about it: VTH_HI taps at units
*   398..429 (1.1555..1.2455 V), VTH_LO taps at units 222..191 (0.6445..0.5545 V) for codes 0..31.
*   Each output picks its tap through a 5-level binary tree of 2:1 transmission gates
*   (LSB at the leaves), with one inverter per code bit for the complementary gate drive.
* Why identical units: a res_high_po is a head (contacts, no temperature coefficient, its own
*   process spread) in series with a body (rsh, tc1 = 0.51e-3/K). A string of one geometry
*   divides VRH in exact integer ratios whatever the head/body split does over process and
*   temperature; a long segment drawn as one longer resistor would not (its head share differs,
*   so the ratio drifts: with the three long segments as single devices, swing_p at code 0
*   moved from 254.75 to 256.30 mV over -40..85 C in ngspice, 0.6 %; with identical units it
*   stays within 0.03 mV). Every unit is its own device (m= copies would share one mismatch draw).
* Unit: w = 1.41 (fixed width), l = 1.3: head 345.8/(1.409+0.156) = 221 Ohm, body
*   325 * (1.3+0.247)/1.409 = 357 Ohm at 30 C: 578 Ohm, 465 units = 269 kOhm, 5.0 uA at tt, 27 C.
*   Mismatch per unit ~2 % (head 6.3 %/sqrt(w), body 2.06 %/sqrt(w l)): 2 % of one step, and
*   ~0.5 mV sigma on a tap's swing (0.2 %), both well inside what the 1 % trim takes out.
*   The substrate terminal of every unit is VSS (the poly sits on field oxide over p-substrate).
* Units are um (the kit's scale). Every MOS has ad/as/pd/ps for a single finger with a 0.29 um
* contacted diffusion: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
* VDD current: leakage of ten static inverters only.

* 2:1 transmission-gate cell: Y = A when S = 0, Y = B when S = 1 (SB is the complement of S).
* VTH_HI's taps (~1.2 V) pass through the PMOS: V_SG = 1.2 V, while the NMOS (V_GS = 0.4 V at
* 1.62 V, body at 1.2 V) is off. VTH_LO's taps (~0.6 V) pass through the NMOS: V_GS = 1.0 V.
* DC load is a comparator gate, so on-resistance only sets settling after a code change
* (static codes); W = 1 (N) and 2 (P) at minimum L keep the path ~tens of kOhm at ss, -40 C,
* 1.62 V, and keep the off-switch junctions small (their leakage flows through the path).
* An off TG has its gates reverse-biased by the tap voltage itself, so its channel leaks little.
.subckt litint_ladder_tg2 A B Y S SB VDD VSS
XNA A SB Y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA A S Y VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB B S Y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB B SB Y VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Wire estimate: the cell's output strap to the next level, ~15 um of met1 at ~0.13 fF/um
* (plate plus fringe over field) = 2 fF.
CWY Y VSS 2f
.ends litint_ladder_tg2

* Code-bit inverter: static, drives the complementary gates of up to 16 TG cells
* (the LSB: 32 TG gates, ~60 fF); minimum-size, P twice N for a mid-rail trip point.
.subckt litint_ladder_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends litint_ladder_inv

.subckt litint_ladder VDD VSS VRH TP0 TP1 TP2 TP3 TP4 TN0 TN1 TN2 TN3 TN4 VTH_HI VTH_LO

* ---- The string: 465 identical units, w = 1.41, l = 1.3 (see the header); node names count
* ---- units from VSS (S<k>), taps are named by the code that selects them (TH<c>, TL<c>).
* Bottom segment: VSS to VTH_LO's code-31 tap (unit 191, 0.5545 V), 191 units.
XR001 VSS S001 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR002 S001 S002 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR003 S002 S003 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR004 S003 S004 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR005 S004 S005 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR006 S005 S006 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR007 S006 S007 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR008 S007 S008 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR009 S008 S009 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR010 S009 S010 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR011 S010 S011 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR012 S011 S012 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR013 S012 S013 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR014 S013 S014 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR015 S014 S015 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR016 S015 S016 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR017 S016 S017 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR018 S017 S018 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR019 S018 S019 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR020 S019 S020 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR021 S020 S021 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR022 S021 S022 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR023 S022 S023 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR024 S023 S024 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR025 S024 S025 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR026 S025 S026 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR027 S026 S027 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR028 S027 S028 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR029 S028 S029 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR030 S029 S030 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR031 S030 S031 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR032 S031 S032 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR033 S032 S033 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR034 S033 S034 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR035 S034 S035 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR036 S035 S036 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR037 S036 S037 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR038 S037 S038 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR039 S038 S039 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR040 S039 S040 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR041 S040 S041 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR042 S041 S042 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR043 S042 S043 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR044 S043 S044 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR045 S044 S045 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR046 S045 S046 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR047 S046 S047 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR048 S047 S048 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR049 S048 S049 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR050 S049 S050 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR051 S050 S051 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR052 S051 S052 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR053 S052 S053 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR054 S053 S054 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR055 S054 S055 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR056 S055 S056 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR057 S056 S057 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR058 S057 S058 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR059 S058 S059 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR060 S059 S060 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR061 S060 S061 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR062 S061 S062 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR063 S062 S063 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR064 S063 S064 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR065 S064 S065 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR066 S065 S066 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR067 S066 S067 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR068 S067 S068 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR069 S068 S069 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR070 S069 S070 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR071 S070 S071 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR072 S071 S072 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR073 S072 S073 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR074 S073 S074 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR075 S074 S075 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR076 S075 S076 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR077 S076 S077 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR078 S077 S078 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR079 S078 S079 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR080 S079 S080 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR081 S080 S081 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR082 S081 S082 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR083 S082 S083 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR084 S083 S084 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR085 S084 S085 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR086 S085 S086 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR087 S086 S087 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR088 S087 S088 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR089 S088 S089 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR090 S089 S090 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR091 S090 S091 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR092 S091 S092 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR093 S092 S093 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR094 S093 S094 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR095 S094 S095 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR096 S095 S096 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR097 S096 S097 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR098 S097 S098 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR099 S098 S099 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR100 S099 S100 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR101 S100 S101 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR102 S101 S102 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR103 S102 S103 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR104 S103 S104 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR105 S104 S105 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR106 S105 S106 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR107 S106 S107 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR108 S107 S108 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR109 S108 S109 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR110 S109 S110 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR111 S110 S111 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR112 S111 S112 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR113 S112 S113 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR114 S113 S114 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR115 S114 S115 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR116 S115 S116 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR117 S116 S117 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR118 S117 S118 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR119 S118 S119 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR120 S119 S120 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR121 S120 S121 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR122 S121 S122 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR123 S122 S123 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR124 S123 S124 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR125 S124 S125 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR126 S125 S126 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR127 S126 S127 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR128 S127 S128 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR129 S128 S129 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR130 S129 S130 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR131 S130 S131 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR132 S131 S132 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR133 S132 S133 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR134 S133 S134 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR135 S134 S135 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR136 S135 S136 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR137 S136 S137 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR138 S137 S138 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR139 S138 S139 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR140 S139 S140 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR141 S140 S141 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR142 S141 S142 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR143 S142 S143 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR144 S143 S144 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR145 S144 S145 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR146 S145 S146 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR147 S146 S147 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR148 S147 S148 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR149 S148 S149 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR150 S149 S150 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR151 S150 S151 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR152 S151 S152 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR153 S152 S153 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR154 S153 S154 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR155 S154 S155 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR156 S155 S156 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR157 S156 S157 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR158 S157 S158 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR159 S158 S159 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR160 S159 S160 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR161 S160 S161 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR162 S161 S162 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR163 S162 S163 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR164 S163 S164 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR165 S164 S165 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR166 S165 S166 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR167 S166 S167 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR168 S167 S168 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR169 S168 S169 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR170 S169 S170 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR171 S170 S171 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR172 S171 S172 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR173 S172 S173 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR174 S173 S174 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR175 S174 S175 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR176 S175 S176 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR177 S176 S177 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR178 S177 S178 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR179 S178 S179 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR180 S179 S180 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR181 S180 S181 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR182 S181 S182 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR183 S182 S183 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR184 S183 S184 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR185 S184 S185 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR186 S185 S186 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR187 S186 S187 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR188 S187 S188 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR189 S188 S189 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR190 S189 S190 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR191 S190 TL31 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
* VTH_LO's trim steps: TL31 (unit 191) up to TL00 (unit 222, 0.6445 V), one unit a step.
XR192 TL31 TL30 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR193 TL30 TL29 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR194 TL29 TL28 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR195 TL28 TL27 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR196 TL27 TL26 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR197 TL26 TL25 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR198 TL25 TL24 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR199 TL24 TL23 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR200 TL23 TL22 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR201 TL22 TL21 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR202 TL21 TL20 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR203 TL20 TL19 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR204 TL19 TL18 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR205 TL18 TL17 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR206 TL17 TL16 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR207 TL16 TL15 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR208 TL15 TL14 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR209 TL14 TL13 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR210 TL13 TL12 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR211 TL12 TL11 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR212 TL11 TL10 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR213 TL10 TL09 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR214 TL09 TL08 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR215 TL08 TL07 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR216 TL07 TL06 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR217 TL06 TL05 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR218 TL05 TL04 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR219 TL04 TL03 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR220 TL03 TL02 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR221 TL02 TL01 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR222 TL01 TL00 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
* Middle segment: TL00 (unit 222) to TH00 (unit 398, 1.1555 V), 176 units;
* VREF's level (0.9 V) is node S310.
XR223 TL00 S223 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR224 S223 S224 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR225 S224 S225 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR226 S225 S226 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR227 S226 S227 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR228 S227 S228 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR229 S228 S229 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR230 S229 S230 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR231 S230 S231 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR232 S231 S232 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR233 S232 S233 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR234 S233 S234 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR235 S234 S235 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR236 S235 S236 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR237 S236 S237 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR238 S237 S238 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR239 S238 S239 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR240 S239 S240 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR241 S240 S241 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR242 S241 S242 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR243 S242 S243 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR244 S243 S244 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR245 S244 S245 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR246 S245 S246 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR247 S246 S247 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR248 S247 S248 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR249 S248 S249 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR250 S249 S250 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR251 S250 S251 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR252 S251 S252 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR253 S252 S253 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR254 S253 S254 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR255 S254 S255 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR256 S255 S256 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR257 S256 S257 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR258 S257 S258 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR259 S258 S259 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR260 S259 S260 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR261 S260 S261 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR262 S261 S262 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR263 S262 S263 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR264 S263 S264 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR265 S264 S265 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR266 S265 S266 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR267 S266 S267 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR268 S267 S268 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR269 S268 S269 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR270 S269 S270 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR271 S270 S271 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR272 S271 S272 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR273 S272 S273 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR274 S273 S274 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR275 S274 S275 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR276 S275 S276 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR277 S276 S277 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR278 S277 S278 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR279 S278 S279 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR280 S279 S280 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR281 S280 S281 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR282 S281 S282 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR283 S282 S283 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR284 S283 S284 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR285 S284 S285 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR286 S285 S286 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR287 S286 S287 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR288 S287 S288 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR289 S288 S289 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR290 S289 S290 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR291 S290 S291 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR292 S291 S292 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR293 S292 S293 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR294 S293 S294 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR295 S294 S295 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR296 S295 S296 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR297 S296 S297 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR298 S297 S298 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR299 S298 S299 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR300 S299 S300 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR301 S300 S301 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR302 S301 S302 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR303 S302 S303 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR304 S303 S304 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR305 S304 S305 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR306 S305 S306 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR307 S306 S307 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR308 S307 S308 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR309 S308 S309 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR310 S309 S310 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR311 S310 S311 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR312 S311 S312 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR313 S312 S313 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR314 S313 S314 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR315 S314 S315 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR316 S315 S316 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR317 S316 S317 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR318 S317 S318 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR319 S318 S319 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR320 S319 S320 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR321 S320 S321 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR322 S321 S322 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR323 S322 S323 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR324 S323 S324 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR325 S324 S325 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR326 S325 S326 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR327 S326 S327 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR328 S327 S328 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR329 S328 S329 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR330 S329 S330 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR331 S330 S331 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR332 S331 S332 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR333 S332 S333 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR334 S333 S334 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR335 S334 S335 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR336 S335 S336 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR337 S336 S337 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR338 S337 S338 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR339 S338 S339 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR340 S339 S340 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR341 S340 S341 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR342 S341 S342 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR343 S342 S343 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR344 S343 S344 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR345 S344 S345 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR346 S345 S346 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR347 S346 S347 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR348 S347 S348 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR349 S348 S349 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR350 S349 S350 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR351 S350 S351 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR352 S351 S352 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR353 S352 S353 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR354 S353 S354 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR355 S354 S355 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR356 S355 S356 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR357 S356 S357 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR358 S357 S358 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR359 S358 S359 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR360 S359 S360 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR361 S360 S361 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR362 S361 S362 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR363 S362 S363 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR364 S363 S364 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR365 S364 S365 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR366 S365 S366 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR367 S366 S367 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR368 S367 S368 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR369 S368 S369 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR370 S369 S370 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR371 S370 S371 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR372 S371 S372 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR373 S372 S373 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR374 S373 S374 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR375 S374 S375 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR376 S375 S376 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR377 S376 S377 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR378 S377 S378 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR379 S378 S379 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR380 S379 S380 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR381 S380 S381 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR382 S381 S382 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR383 S382 S383 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR384 S383 S384 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR385 S384 S385 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR386 S385 S386 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR387 S386 S387 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR388 S387 S388 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR389 S388 S389 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR390 S389 S390 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR391 S390 S391 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR392 S391 S392 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR393 S392 S393 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR394 S393 S394 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR395 S394 S395 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR396 S395 S396 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR397 S396 S397 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR398 S397 TH00 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
* VTH_HI's trim steps: TH00 (unit 398) up to TH31 (unit 429, 1.2455 V), one unit a step.
XR399 TH00 TH01 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR400 TH01 TH02 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR401 TH02 TH03 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR402 TH03 TH04 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR403 TH04 TH05 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR404 TH05 TH06 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR405 TH06 TH07 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR406 TH07 TH08 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR407 TH08 TH09 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR408 TH09 TH10 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR409 TH10 TH11 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR410 TH11 TH12 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR411 TH12 TH13 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR412 TH13 TH14 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR413 TH14 TH15 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR414 TH15 TH16 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR415 TH16 TH17 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR416 TH17 TH18 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR417 TH18 TH19 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR418 TH19 TH20 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR419 TH20 TH21 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR420 TH21 TH22 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR421 TH22 TH23 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR422 TH23 TH24 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR423 TH24 TH25 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR424 TH25 TH26 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR425 TH26 TH27 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR426 TH27 TH28 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR427 TH28 TH29 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR428 TH29 TH30 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR429 TH30 TH31 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
* Top segment: TH31 (unit 429) to VRH (unit 465, 1.35 V), 36 units.
XR430 TH31 S430 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR431 S430 S431 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR432 S431 S432 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR433 S432 S433 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR434 S433 S434 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR435 S434 S435 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR436 S435 S436 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR437 S436 S437 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR438 S437 S438 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR439 S438 S439 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR440 S439 S440 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR441 S440 S441 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR442 S441 S442 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR443 S442 S443 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR444 S443 S444 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR445 S444 S445 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR446 S445 S446 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR447 S446 S447 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR448 S447 S448 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR449 S448 S449 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR450 S449 S450 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR451 S450 S451 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR452 S451 S452 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR453 S452 S453 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR454 S453 S454 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR455 S454 S455 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR456 S455 S456 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR457 S456 S457 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR458 S457 S458 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR459 S458 S459 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR460 S459 S460 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR461 S460 S461 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR462 S461 S462 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR463 S462 S463 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR464 S463 S464 VSS sky130_fd_pr__res_high_po w=1.41 l=1.3
XR465 S464 VRH VSS sky130_fd_pr__res_high_po w=1.41 l=1.3

* ---- Bit inverters: TPB<i>/TNB<i> are the complements of the code bits.
XIP0 TP0 TPB0 VDD VSS litint_ladder_inv
XIP1 TP1 TPB1 VDD VSS litint_ladder_inv
XIP2 TP2 TPB2 VDD VSS litint_ladder_inv
XIP3 TP3 TPB3 VDD VSS litint_ladder_inv
XIP4 TP4 TPB4 VDD VSS litint_ladder_inv
XIN0 TN0 TNB0 VDD VSS litint_ladder_inv
XIN1 TN1 TNB1 VDD VSS litint_ladder_inv
XIN2 TN2 TNB2 VDD VSS litint_ladder_inv
XIN3 TN3 TNB3 VDD VSS litint_ladder_inv
XIN4 TN4 TNB4 VDD VSS litint_ladder_inv

* ---- VTH_HI's mux: 32 to 1 in five levels of 2:1 TG cells, TP0 at the leaves.
XP0_00 TH00 TH01 MP0_00 TP0 TPB0 VDD VSS litint_ladder_tg2
XP0_01 TH02 TH03 MP0_01 TP0 TPB0 VDD VSS litint_ladder_tg2
XP0_02 TH04 TH05 MP0_02 TP0 TPB0 VDD VSS litint_ladder_tg2
XP0_03 TH06 TH07 MP0_03 TP0 TPB0 VDD VSS litint_ladder_tg2
XP0_04 TH08 TH09 MP0_04 TP0 TPB0 VDD VSS litint_ladder_tg2
XP0_05 TH10 TH11 MP0_05 TP0 TPB0 VDD VSS litint_ladder_tg2
XP0_06 TH12 TH13 MP0_06 TP0 TPB0 VDD VSS litint_ladder_tg2
XP0_07 TH14 TH15 MP0_07 TP0 TPB0 VDD VSS litint_ladder_tg2
XP0_08 TH16 TH17 MP0_08 TP0 TPB0 VDD VSS litint_ladder_tg2
XP0_09 TH18 TH19 MP0_09 TP0 TPB0 VDD VSS litint_ladder_tg2
XP0_10 TH20 TH21 MP0_10 TP0 TPB0 VDD VSS litint_ladder_tg2
XP0_11 TH22 TH23 MP0_11 TP0 TPB0 VDD VSS litint_ladder_tg2
XP0_12 TH24 TH25 MP0_12 TP0 TPB0 VDD VSS litint_ladder_tg2
XP0_13 TH26 TH27 MP0_13 TP0 TPB0 VDD VSS litint_ladder_tg2
XP0_14 TH28 TH29 MP0_14 TP0 TPB0 VDD VSS litint_ladder_tg2
XP0_15 TH30 TH31 MP0_15 TP0 TPB0 VDD VSS litint_ladder_tg2
XP1_00 MP0_00 MP0_01 MP1_00 TP1 TPB1 VDD VSS litint_ladder_tg2
XP1_01 MP0_02 MP0_03 MP1_01 TP1 TPB1 VDD VSS litint_ladder_tg2
XP1_02 MP0_04 MP0_05 MP1_02 TP1 TPB1 VDD VSS litint_ladder_tg2
XP1_03 MP0_06 MP0_07 MP1_03 TP1 TPB1 VDD VSS litint_ladder_tg2
XP1_04 MP0_08 MP0_09 MP1_04 TP1 TPB1 VDD VSS litint_ladder_tg2
XP1_05 MP0_10 MP0_11 MP1_05 TP1 TPB1 VDD VSS litint_ladder_tg2
XP1_06 MP0_12 MP0_13 MP1_06 TP1 TPB1 VDD VSS litint_ladder_tg2
XP1_07 MP0_14 MP0_15 MP1_07 TP1 TPB1 VDD VSS litint_ladder_tg2
XP2_00 MP1_00 MP1_01 MP2_00 TP2 TPB2 VDD VSS litint_ladder_tg2
XP2_01 MP1_02 MP1_03 MP2_01 TP2 TPB2 VDD VSS litint_ladder_tg2
XP2_02 MP1_04 MP1_05 MP2_02 TP2 TPB2 VDD VSS litint_ladder_tg2
XP2_03 MP1_06 MP1_07 MP2_03 TP2 TPB2 VDD VSS litint_ladder_tg2
XP3_00 MP2_00 MP2_01 MP3_00 TP3 TPB3 VDD VSS litint_ladder_tg2
XP3_01 MP2_02 MP2_03 MP3_01 TP3 TPB3 VDD VSS litint_ladder_tg2
XP4_00 MP3_00 MP3_01 VTH_HI TP4 TPB4 VDD VSS litint_ladder_tg2

* ---- VTH_LO's mux: 32 to 1 in five levels of 2:1 TG cells, TN0 at the leaves.
XN0_00 TL00 TL01 MN0_00 TN0 TNB0 VDD VSS litint_ladder_tg2
XN0_01 TL02 TL03 MN0_01 TN0 TNB0 VDD VSS litint_ladder_tg2
XN0_02 TL04 TL05 MN0_02 TN0 TNB0 VDD VSS litint_ladder_tg2
XN0_03 TL06 TL07 MN0_03 TN0 TNB0 VDD VSS litint_ladder_tg2
XN0_04 TL08 TL09 MN0_04 TN0 TNB0 VDD VSS litint_ladder_tg2
XN0_05 TL10 TL11 MN0_05 TN0 TNB0 VDD VSS litint_ladder_tg2
XN0_06 TL12 TL13 MN0_06 TN0 TNB0 VDD VSS litint_ladder_tg2
XN0_07 TL14 TL15 MN0_07 TN0 TNB0 VDD VSS litint_ladder_tg2
XN0_08 TL16 TL17 MN0_08 TN0 TNB0 VDD VSS litint_ladder_tg2
XN0_09 TL18 TL19 MN0_09 TN0 TNB0 VDD VSS litint_ladder_tg2
XN0_10 TL20 TL21 MN0_10 TN0 TNB0 VDD VSS litint_ladder_tg2
XN0_11 TL22 TL23 MN0_11 TN0 TNB0 VDD VSS litint_ladder_tg2
XN0_12 TL24 TL25 MN0_12 TN0 TNB0 VDD VSS litint_ladder_tg2
XN0_13 TL26 TL27 MN0_13 TN0 TNB0 VDD VSS litint_ladder_tg2
XN0_14 TL28 TL29 MN0_14 TN0 TNB0 VDD VSS litint_ladder_tg2
XN0_15 TL30 TL31 MN0_15 TN0 TNB0 VDD VSS litint_ladder_tg2
XN1_00 MN0_00 MN0_01 MN1_00 TN1 TNB1 VDD VSS litint_ladder_tg2
XN1_01 MN0_02 MN0_03 MN1_01 TN1 TNB1 VDD VSS litint_ladder_tg2
XN1_02 MN0_04 MN0_05 MN1_02 TN1 TNB1 VDD VSS litint_ladder_tg2
XN1_03 MN0_06 MN0_07 MN1_03 TN1 TNB1 VDD VSS litint_ladder_tg2
XN1_04 MN0_08 MN0_09 MN1_04 TN1 TNB1 VDD VSS litint_ladder_tg2
XN1_05 MN0_10 MN0_11 MN1_05 TN1 TNB1 VDD VSS litint_ladder_tg2
XN1_06 MN0_12 MN0_13 MN1_06 TN1 TNB1 VDD VSS litint_ladder_tg2
XN1_07 MN0_14 MN0_15 MN1_07 TN1 TNB1 VDD VSS litint_ladder_tg2
XN2_00 MN1_00 MN1_01 MN2_00 TN2 TNB2 VDD VSS litint_ladder_tg2
XN2_01 MN1_02 MN1_03 MN2_01 TN2 TNB2 VDD VSS litint_ladder_tg2
XN2_02 MN1_04 MN1_05 MN2_02 TN2 TNB2 VDD VSS litint_ladder_tg2
XN2_03 MN1_06 MN1_07 MN2_03 TN2 TNB2 VDD VSS litint_ladder_tg2
XN3_00 MN2_00 MN2_01 MN3_00 TN3 TNB3 VDD VSS litint_ladder_tg2
XN3_01 MN2_02 MN2_03 MN3_01 TN3 TNB3 VDD VSS litint_ladder_tg2
XN4_00 MN3_00 MN3_01 VTH_LO TN4 TNB4 VDD VSS litint_ladder_tg2

* ---- Output decaps: >= 10 pF each at every corner (kT/C ~20 uV). Seven MIM plates of 30 x 30 um
* ---- (the kit's largest plate) per output: 7 * 2 fF/um2 * 30.15^2 = 12.7 pF nominal, 11.3 pF at
* ---- the low-cap corner. m= is fine here: a decap's mismatch does not matter.
* ---- Top plate (c0) on the output, bottom plate (m3) on VSS so its substrate parasitic is shorted.
XCH VTH_HI VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=7
XCL VTH_LO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=7
* Wire estimates: each mux root to its decap and pin, ~80 um of met2 at ~0.12 fF/um = 10 fF.
CWH VTH_HI VSS 10f
CWL VTH_LO VSS 10f
.ends litint_ladder
