* ------------------------------------------------------------------------------
* msb_unit.spice  -  one MSB unit capacitor with its switch
* ------------------------------------------------------------------------------

.subckt msb_unit TOP RL CL OUT TH THB PH2D PH2DB VDD VSS
xc TOP BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xs BOT RL CL OUT TH THB PH2D PH2DB VDD VSS unit_switch
.ends msb_unit
