* litint_afe: the analog top of the litint channel, wiring the five leaf blocks.
* Ports: VDD VSS IN VREF VRH IBIAS PHI_AZ PHI_RST PHI_INT SETTLE TP0 TP1 TP2 TP3 TP4
*        TN0 TN1 TN2 TN3 TN4 CMP_HI CMP_LO PD PUMP_IN PUMP_REF PUMP_A
* PD (high: down) powers the blocks down; the sequencer holds the phases as in reset meanwhile.
* PUMP_IN, PUMP_REF, PUMP_A: the self-test pump's phases from the sequencer (at rest 0, 1, 0).
* Not a cell of its own: the decks .include it, so that the sign-off lists only the leaves.
* Inner nets for probes: OUT (integrator output), VTH_HI, VTH_LO, VBN, VBP, VCN, VCP, VTR.
.subckt litint_afe VDD VSS IN VREF VRH IBIAS PHI_AZ PHI_RST PHI_INT SETTLE TP0 TP1 TP2 TP3 TP4
+ TN0 TN1 TN2 TN3 TN4 CMP_HI CMP_LO PD PUMP_IN PUMP_REF PUMP_A
XBIAS VDD VSS IBIAS VBN VBP VCN VCP VTR VBPC PD litint_bias
XINT VDD VSS IN OUT VREF VBP VCP VCN VTR PHI_AZ PHI_RST PHI_INT SETTLE VRH PUMP_IN PUMP_REF
+ PUMP_A litint_integ
XLAD VDD VSS VRH TP0 TP1 TP2 TP3 TP4 TN0 TN1 TN2 TN3 TN4 VTH_HI VTH_LO PD litint_ladder
* cmp_hi: CMP_HI high when OUT > VTH_HI (negative input current); cmp_lo: CMP_LO high when
* OUT < VTH_LO (positive input current). Both take INP = OUT (DR-10).
XCH VDD VSS OUT VTH_HI VBN CMP_HI PD litint_cmp_hi
XCL VDD VSS OUT VTH_LO VBPC CMP_LO PD litint_cmp_lo
* Estimated wire loads between blocks: the bias lines run ~300 um of met2 (~0.1 fF/um):
* 30 fF each; VTH lines ~200 um: 20 fF (the ladder's decaps dominate).
CWBN VBN VSS 30f
CWBP VBP VSS 30f
CWBC VBPC VSS 30f
CWCN VCN VSS 30f
CWCP VCP VSS 30f
CWTR VTR VSS 30f
CWTH VTH_HI VSS 20f
CWTL VTH_LO VSS 20f
.ends litint_afe
