* loipix pixel top

.subckt loipix_pixel IN VBL IB_TH IB_CSA IB_CAS IB_FB IB_DISC IB_DAC TRIM0 TRIM1 TRIM2 HIT VDD VSS
Xcsa IN VBL OUT IB_CSA IB_CAS VDD VSS loipix_csa
Xfb IN OUT VBL IB_FB BL VDD VSS loipix_fb
Xdisc OUT BL TA TB HIT IB_DISC VDD VSS loipix_disc
Xdac TRIM0 TRIM1 TRIM2 IB_DAC IB_TH TA TB VDD VSS loipix_dac
Xcbl BL VSS cap_cmim w=12u l=12u $ baseline hold, 218 fF for a 56 us time constant near rest with Xmh, over the DAC
.ends
