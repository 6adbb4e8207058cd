* loipix pixel top

.subckt loipix_pixel IN VBL VTH IB_CSA IB_CAS IB_FB IB_DISC IB_DAC TRIM0 TRIM1 TRIM2 HIT VDD VSS
Xcsa IN VBL OUT IB_CSA IB_CAS VDD VSS loipix_csa
Xfb IN OUT VBL IB_FB VDD VSS loipix_fb
Xdisc OUT VTH TA TB HIT IB_DISC VDD VSS loipix_disc
Xdac TRIM0 TRIM1 TRIM2 IB_DAC TA TB VDD VSS loipix_dac
.ends
