* matin_follower: reference buffer top level

.subckt matin_follower VDD VSS VREF IBIAS TM1 TM0 OUT SENSE ATB CHOPEN CHOPCLK

* MODE DECODE
xdecoder VDD VSS TM1 TM0 HEAD EN_REF EN_REF_B EN_IN EN_IN_B EN_OUT EN_OUT_B PD PDB W WB mf_decoder

* INPUT AND TEST-BUS SWITCHES
xswitch VDD VSS VREF ATB INP OUT EN_REF EN_REF_B EN_IN EN_IN_B EN_OUT EN_OUT_B mf_switch

* BIAS AND AMPLIFIER
xbias IBIAS PD PDB ICORE VSS mf_bias
xcore VDD VSS INP SENSE OUT ICORE PD PDB HEAD W WB P1 P2 O1 O2 RUN RUNB MID mf_core

* CHOPPING CLOCK
xclock VDD VSS CHOPCLK CHOPEN PD P1 P2 O1 O2 RUN RUNB MID mf_clock

* WIRE LOADS
* Estimates for about 100 um of routing between blocks; OUT and SENSE load is the user's.
cw_inp INP VSS 20f
cw_icore ICORE VSS 15f
cw_pd PD VSS 10f
cw_pdb PDB VSS 10f
cw_en_ref EN_REF VSS 10f
cw_en_ref_b EN_REF_B VSS 10f
cw_en_in EN_IN VSS 10f
cw_en_in_b EN_IN_B VSS 10f
cw_en_out EN_OUT VSS 10f
cw_en_out_b EN_OUT_B VSS 10f
cw_head HEAD VSS 10f
cw_w W VSS 10f
cw_wb WB VSS 10f
cw_p1 P1 VSS 10f
cw_p2 P2 VSS 10f
cw_o1 O1 VSS 10f
cw_o2 O2 VSS 10f

.ends matin_follower
