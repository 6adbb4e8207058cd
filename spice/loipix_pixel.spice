* loipix pixel top

.subckt loipix_pixel IN VBL VTH IB_CSA IB_CAS IB_FB IB_DISC IB_DAC TRIM0 TRIM1 TRIM2 HIT VDD VSS
Xcsa IN VBL OUT IB_CSA IB_CAS VDD VSS loipix_csa
Xfb IN OUT VBL IB_FB VDD VSS loipix_fb
Xdisc OUT VTH TA TB HIT IB_DISC VDD VSS loipix_disc
Xdac TRIM0 TRIM1 TRIM2 IB_DAC TA TB VDD VSS loipix_dac

* estimated wire loads
Xwire_in IN VSS cparasitic c=0.5f $ short, shielded input
Xwire_out OUT VSS cparasitic c=1.5f $ CSA to feedback and discriminator
Xwire_ta TA VSS cparasitic c=0.5f $ DAC to preamplifier load
Xwire_tb TB VSS cparasitic c=0.5f $ DAC to preamplifier load
Xwire_hit HIT VSS cparasitic c=1f $ to the pixel edge
Xwire_hit_in HIT IN cparasitic c=0.002f $ residual coupling past the IN shield, 2 aF injects about 15 e-
.ends
