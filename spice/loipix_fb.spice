* loipix feedback and baseline network

.subckt loipix_fb_core IN OUT VBL IB_FB BL D DG VDD VSS
* DG is the follower gate, tied to D in loipix_fb; the replica loop bench opens it there.

* bias, from IB_FB pulled out of a PMOS diode
Xpref IB_FB IB_FB VDD VDD sg13_lv_pmos w=0.3u l=10u ng=2 $ PMOS sits 7 UT deep at ff 70 C, where an NMOS diode at 1 nA falls out of saturation
Xpd D IB_FB VDD VDD sg13_lv_pmos w=0.3u l=10u ng=2 $ replica drain current, same as Xpref, sets the discharge current
Xp2 VGF IB_FB VDD VDD sg13_lv_pmos w=0.3u l=10u ng=2 $ same as Xpref, into the level-shift diode
Xps NB IB_FB VDD VDD sg13_lv_pmos w=0.3u l=10u ng=2 $ same as Xpref, into the sink reference
Xnb NB NB VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ sink reference, its error at ff 70 C only moves the level shift
Xsink X NB VSS VSS sg13_lv_nmos w=0.9u l=2u ng=6 $ about 14 nA, ratio not critical

* level shift, VGF = D - (VGS_M1 - VGS_M2)
Xm1 VDD DG X VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ follower at 10 nA, one unit keeps its gate leakage into D near 2 pA at ff 70 C
Xm2 VGF VGF X VSS sg13_lv_nmos w=1.5u l=10u ng=10 $ ten units at 100 pA each, about the replica density, so X rests near VBL

* replica, ten copies of Mf with their sources on VBL
Xr0 D VGF VBL VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ same as Mf
Xr1 D VGF VBL VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ same as Mf
Xr2 D VGF VBL VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ same as Mf
Xr3 D VGF VBL VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ same as Mf
Xr4 D VGF VBL VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ same as Mf
Xr5 D VGF VBL VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ same as Mf
Xr6 D VGF VBL VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ same as Mf
Xr7 D VGF VBL VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ same as Mf
Xr8 D VGF VBL VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ same as Mf
Xr9 D VGF VBL VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ same as Mf
Xcd D VSS cap_cmim w=14u l=14u $ 300 fF, dominant pole of the replica loop, over the devices

* feedback transistor, saturates at a tenth of the replica current
Xmf OUT VGF IN VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ long L keeps DIBL and the leakage at 70 C low, 100 pA is deep weak inversion

* baseline hold: BL is OUT low-passed for the discriminator's reference input, its capacitor
* in the pixel top. BL follows OUT down fast but rises at most Isat/C_BL (0.46 mV/us) while a hit
* lasts, and OUT's drift with leakage and temperature passes. One unit settles BL within the
* operating-point transient; two in series left it 1 mV short at 600 us.
Xmh OUT VGF BL VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ one unit of Mf, 100 pA at most into BL, at the top of the replica column
Xmhd BL VGF BL VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ shorted unit at the column's foot, a neighbour for the end replica
.ends

.subckt loipix_fb IN OUT VBL IB_FB BL VDD VSS
Xcore IN OUT VBL IB_FB BL D D VDD VSS loipix_fb_core
.ends
