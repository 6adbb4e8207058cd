* loipix charge amplifier

.subckt loipix_csa_amp IN VBL OUT IB_CSA IB_CAS VDD VSS
* Every mirror is built from 0.15 um fingers, because narrow SG13G2 devices carry far more
* current per micron than wide ones and a width ratio alone misses by a factor of two.

* tail, 1:10 from IB_CSA
Xbias_csa IB_CSA IB_CSA VSS VSS sg13_lv_nmos w=0.45u l=10u ng=3 $ three 10 nA fingers, long for matching
Xbias_tail_n VBP_CAS IB_CSA VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ one finger, 10 nA
Xbias_tail_c VBP VCN VBP_CAS VSS sg13_lv_nmos w=0.15u l=1u ng=1 $ cascode holds the mirror VDS at 0.18 to 0.24 V
Xbias_tail_p VBP VBP VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 $ tail unit, 10 nA at gm/ID 23
Xtail TAIL VBP VDD VDD sg13_lv_pmos w=4.5u l=2u ng=30 $ 30 units, 300 nA, weak inversion for headroom
Xtail_filter VBP VDD cap_cmim w=8u l=8u $ 97 fF against the 3 Mohm of the unit diode, a 0.5 MHz pole for the bias noise that the tail multiplies by 30

* input pair, bulk on the common source
Xin F2 IN TAIL TAIL sg13_lv_pmos w=1u l=1u ng=1 $ 150 nA at gm/ID 22, 1 um2 for 3 mV offset
Xref F1 VBL TAIL TAIL sg13_lv_pmos w=1u l=1u ng=1 $ same as Xin

* folding sinks, 1:10 from IB_CAS
Xbias_cas IB_CAS IB_CAS VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 $ one finger, 25 nA
Xsink1 F1 IB_CAS VSS VSS sg13_lv_nmos w=1.5u l=4u ng=10 $ ten fingers, 250 nA, short for a VDSAT of 0.11 to 0.14 V
Xsink2 F2 IB_CAS VSS VSS sg13_lv_nmos w=1.5u l=4u ng=10 $ same as Xsink1

* cascodes and load mirror, 100 nA a branch, so a mismatch sample cannot starve them
Xcasn1 LEFT VCN F1 VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 $ weak inversion, small for the folding pole
Xcasn2 OUT VCN F2 VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 $ same as Xcasn1
Xcasp1 LEFT VCP P1 VDD sg13_lv_pmos w=1u l=0.3u ng=1 $ weak inversion, low VSG for the output swing
Xcasp2 OUT VCP P2 VDD sg13_lv_pmos w=1u l=0.3u ng=1 $ same as Xcasp1
Xload1 P1 LEFT VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 $ gm/ID 12 at 100 nA, low noise into OUT
Xload2 P2 LEFT VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 $ same as Xload1

* PMOS cascode bias
Xvcp_sink_a VCP IB_CAS VCP_1 VSS sg13_lv_nmos w=0.15u l=4u ng=1 $ two fingers in series draw 12.5 nA
Xvcp_sink_b VCP_1 IB_CAS VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 $ lower finger of the pair
Xvcp_a VCP VCP VCP_4 VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ dense diode pair, VSG of a cascode plus 0.16 V across the load
Xvcp_b VCP_4 VCP VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ upper finger of the pair

* NMOS cascode bias
* A replica of the cascode sits on a stack of sink fingers whose gates are on VCN. The stack
* runs in triode and sets the sink VDS to 0.13 to 0.16 V over the corners, which keeps both
* the sinks and Xcasn2 saturated with OUT anywhere from 0.30 to 0.50 V.
Xvcn_source VCN VCP VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ one finger of the VCP pair, 25 nA
Xvcn_cas VCN VCN VCN_S VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 $ same device as Xcasn1, so its VGS follows the cascodes
Xvcn_1 VCN_S VCN VCN_1 VSS sg13_lv_nmos w=0.15u l=4u ng=1 $ top of twelve sink fingers in series, 0.15/48 in all
Xvcn_2 VCN_1 VCN VCN_2 VSS sg13_lv_nmos w=0.15u l=4u ng=1 $ second finger of the stack
Xvcn_3 VCN_2 VCN VCN_3 VSS sg13_lv_nmos w=0.15u l=4u ng=1 $ third finger of the stack
Xvcn_4 VCN_3 VCN VCN_4 VSS sg13_lv_nmos w=0.15u l=4u ng=1 $ fourth finger of the stack
Xvcn_5 VCN_4 VCN VCN_5 VSS sg13_lv_nmos w=0.15u l=4u ng=1 $ fifth finger of the stack
Xvcn_6 VCN_5 VCN VCN_6 VSS sg13_lv_nmos w=0.15u l=4u ng=1 $ sixth finger of the stack
Xvcn_7 VCN_6 VCN VCN_7 VSS sg13_lv_nmos w=0.15u l=4u ng=1 $ seventh finger of the stack
Xvcn_8 VCN_7 VCN VCN_8 VSS sg13_lv_nmos w=0.15u l=4u ng=1 $ eighth finger of the stack
Xvcn_9 VCN_8 VCN VCN_9 VSS sg13_lv_nmos w=0.15u l=4u ng=1 $ ninth finger of the stack
Xvcn_10 VCN_9 VCN VCN_10 VSS sg13_lv_nmos w=0.15u l=4u ng=1 $ tenth finger of the stack
Xvcn_11 VCN_10 VCN VCN_11 VSS sg13_lv_nmos w=0.15u l=4u ng=1 $ eleventh finger of the stack
Xvcn_12 VCN_11 VCN VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 $ bottom finger of the stack
.ends

.subckt loipix_csa_caps IN OUT VSS
Xcf IN OUT cap_cmim w=1.14u l=1.14u $ Cf 2.13 fF, smallest side for the highest gain; drawn 1.145 um wide for the MIM area rule
Xcl OUT VSS cap_cmim w=6u l=6u $ CL 55 fF, dominant pole, sets bandwidth and series noise
.ends

.subckt loipix_csa IN VBL OUT IB_CSA IB_CAS VDD VSS
Xamp IN VBL OUT IB_CSA IB_CAS VDD VSS loipix_csa_amp
Xcaps IN OUT VSS loipix_csa_caps
.ends
