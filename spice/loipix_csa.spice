* loipix charge amplifier

.subckt loipix_csa_amp IN VBL OUT IB_CSA IB_CAS VDD VSS
* Every mirror is built from 0.15 um fingers, because narrow SG13G2 devices carry far more
* current per micron than wide ones and a width ratio alone misses by a factor of two.

* tail, 1:10 from IB_CSA
Xbias_csa IB_CSA IB_CSA VSS VSS sg13_lv_nmos w=0.45u l=10u ng=3 $ three 10 nA fingers, long for matching
Xbias_tail_n VBP_CAS IB_CSA VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ one finger, 10 nA
Xbias_tail_c VBP VCN VBP_CAS VSS sg13_lv_nmos w=0.15u l=1u ng=1 $ cascode keeps the mirror VDS near the diode VGS
Xbias_tail_p VBP VBP VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 $ tail unit, 10 nA at gm/ID 23
Xtail TAIL VBP VDD VDD sg13_lv_pmos w=4.5u l=2u ng=30 $ 30 units, 300 nA, weak inversion for headroom
Xtail_filter VBP VDD cap_cmim w=8u l=8u $ 97 fF against the 3 Mohm of the unit diode, a 0.5 MHz pole for the bias noise that the tail multiplies by 30

* input pair, bulk on the common source
Xin F2 IN TAIL TAIL sg13_lv_pmos w=1u l=1u ng=1 $ 150 nA at gm/ID 22, 1 um2 for 3 mV offset
Xref F1 VBL TAIL TAIL sg13_lv_pmos w=1u l=1u ng=1 $ same as Xin

* folding sinks, 1:10 from IB_CAS
Xbias_cas IB_CAS IB_CAS VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ one finger, 20 nA
Xsink1 F1 IB_CAS VSS VSS sg13_lv_nmos w=1.5u l=10u ng=10 $ ten fingers, 200 nA at gm/ID 17
Xsink2 F2 IB_CAS VSS VSS sg13_lv_nmos w=1.5u l=10u ng=10 $ same as Xsink1

* cascodes and load mirror, 50 nA a branch
Xcasn1 LEFT VCN F1 VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 $ weak inversion, small for the folding pole
Xcasn2 OUT VCN F2 VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 $ same as Xcasn1
Xcasp1 LEFT VCP P1 VDD sg13_lv_pmos w=1u l=0.3u ng=1 $ weak inversion, low VSG for the output swing
Xcasp2 OUT VCP P2 VDD sg13_lv_pmos w=1u l=0.3u ng=1 $ same as Xcasp1
Xload1 P1 LEFT VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 $ gm/ID 16, low noise into OUT
Xload2 P2 LEFT VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 $ same as Xload1

* PMOS cascode bias
Xvcp_sink_a VCP IB_CAS VCP_1 VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ two fingers in series draw 10 nA
Xvcp_sink_b VCP_1 IB_CAS VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ lower finger of the pair
Xvcp_a VCP VCP VCP_4 VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ dense diode pair, VSG of a cascode plus 0.16 V across the load
Xvcp_b VCP_4 VCP VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ upper finger of the pair

* NMOS cascode bias
Xvcn_source_a VCN VCP VCN_3 VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ copy of the VCP pair, 10 nA
Xvcn_source_b VCN_3 VCP VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ upper finger of the copy
Xvcn_a VCN VCN VCN_1 VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ dense diode, VGS of a cascode plus margin
Xvcn_b VCN_1 VCN_1 VCN_2 VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ pair in series sets the sink VDS, 0.13 to 0.29 V over corners
Xvcn_c VCN_2 VCN_1 VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ lower finger of the pair
.ends

.subckt loipix_csa_caps IN OUT VSS
Xcf IN OUT cap_cmim w=1.14u l=1.14u $ Cf 2.13 fF, smallest side for the highest gain
Xcl OUT VSS cap_cmim w=6u l=6u $ CL 55 fF, dominant pole, sets bandwidth and series noise
.ends

.subckt loipix_csa IN VBL OUT IB_CSA IB_CAS VDD VSS
Xamp IN VBL OUT IB_CSA IB_CAS VDD VSS loipix_csa_amp
Xcaps IN OUT VSS loipix_csa_caps
.ends
