* loipix 3-bit trim DAC

.subckt loipix_dac TRIM0 TRIM1 TRIM2 IB_DAC IB_TH TA TB VDD VSS
* bias, IB_DAC pulled out of a PMOS diode
Xmbp IB_DAC IB_DAC VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ same as a unit; an NMOS diode at 3 nA leaves saturation at ff 70 C and skews the step

* bit inverters
Xmi0n N0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ static, minimum
Xmi0p N0 TRIM0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ static, minimum
Xmi1n N1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ static, minimum
Xmi1p N1 TRIM1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ static, minimum
Xmi2n N2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ static, minimum
Xmi2p N2 TRIM2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ static, minimum

* units; a set bit steers its units to TA, which raises the threshold
* bit 0
Xmu0 U0 IB_DAC VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ 3.5 nA unit, long for matching at the narrowest width
Xma0 TA N0 U0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ switch, minimum
Xmb0 TB TRIM0 U0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ switch, minimum
* bit 1
Xmu1 U1 IB_DAC VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ 3.5 nA unit, long for matching at the narrowest width
Xma1 TA N1 U1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ switch, minimum
Xmb1 TB TRIM1 U1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ switch, minimum
Xmu2 U2 IB_DAC VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ 3.5 nA unit, long for matching at the narrowest width
Xma2 TA N1 U2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ switch, minimum
Xmb2 TB TRIM1 U2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ switch, minimum
* bit 2
Xmu3 U3 IB_DAC VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ 3.5 nA unit, long for matching at the narrowest width
Xma3 TA N2 U3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ switch, minimum
Xmb3 TB TRIM2 U3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ switch, minimum
Xmu4 U4 IB_DAC VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ 3.5 nA unit, long for matching at the narrowest width
Xma4 TA N2 U4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ switch, minimum
Xmb4 TB TRIM2 U4 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ switch, minimum
Xmu5 U5 IB_DAC VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ 3.5 nA unit, long for matching at the narrowest width
Xma5 TA N2 U5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ switch, minimum
Xmb5 TB TRIM2 U5 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ switch, minimum
Xmu6 U6 IB_DAC VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ 3.5 nA unit, long for matching at the narrowest width
Xma6 TA N2 U6 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ switch, minimum
Xmb6 TB TRIM2 U6 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ switch, minimum

* threshold: a fixed current into TA sets how far OUT must rise over the held baseline
Xmtb IB_TH IB_TH VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ IB_TH pulled out of a unit, in place of the array's lower dummy
Xmt TA IB_TH VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ 1:1 copy into TA, in place of the upper dummy
.ends
