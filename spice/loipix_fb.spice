* loipix feedback and baseline network

.subckt loipix_fb IN OUT VBL IB_FB VDD VSS
* feedback transistor, saturates at IB_FB/10
Xmf OUT IB_FB IN VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ long L keeps DIBL and the leakage at 70 C low, 100 pA is deep weak inversion

* replica, ten copies of Mf with their sources on VBL; IB_FB is its gate and drain (VGF)
Xmr0 IB_FB IB_FB VBL VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ same as Mf
Xmr1 IB_FB IB_FB VBL VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ same as Mf
Xmr2 IB_FB IB_FB VBL VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ same as Mf
Xmr3 IB_FB IB_FB VBL VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ same as Mf
Xmr4 IB_FB IB_FB VBL VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ same as Mf
Xmr5 IB_FB IB_FB VBL VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ same as Mf
Xmr6 IB_FB IB_FB VBL VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ same as Mf
Xmr7 IB_FB IB_FB VBL VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ same as Mf
Xmr8 IB_FB IB_FB VBL VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ same as Mf
Xmr9 IB_FB IB_FB VBL VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ same as Mf
.ends
