* Kit buffers between the controller's bridges and the analog inputs they drive
.subckt ctrl_io
+ m0_d m1_d m2_d m3_d m4_d m5_d m6_d s0_d s1_d s2_d s3_d s4_d s5_d s6_d
+ ld_d fl_en_d pdn1_d pdn2_d pup1_d pup2_d
+ code_m0 code_m1 code_m2 code_m3 code_m4 code_m5 code_m6
+ code_s0 code_s1 code_s2 code_s3 code_s4 code_s5 code_s6
+ ld fl_en pdn1 pdn2 pup1 pup2 vdd vss

* MASTER CODE
xm0 m0_d vdd vss code_m0 BUFx2_ASAP7_75t_R
xm1 m1_d vdd vss code_m1 BUFx2_ASAP7_75t_R
xm2 m2_d vdd vss code_m2 BUFx2_ASAP7_75t_R
xm3 m3_d vdd vss code_m3 BUFx2_ASAP7_75t_R
xm4 m4_d vdd vss code_m4 BUFx2_ASAP7_75t_R
xm5 m5_d vdd vss code_m5 BUFx2_ASAP7_75t_R
xm6 m6_d vdd vss code_m6 BUFx2_ASAP7_75t_R

* SLAVE CODE
xs0 s0_d vdd vss code_s0 BUFx2_ASAP7_75t_R
xs1 s1_d vdd vss code_s1 BUFx2_ASAP7_75t_R
xs2 s2_d vdd vss code_s2 BUFx2_ASAP7_75t_R
xs3 s3_d vdd vss code_s3 BUFx2_ASAP7_75t_R
xs4 s4_d vdd vss code_s4 BUFx2_ASAP7_75t_R
xs5 s5_d vdd vss code_s5 BUFx2_ASAP7_75t_R
xs6 s6_d vdd vss code_s6 BUFx2_ASAP7_75t_R

* LOAD STROBE AND DUTY LOOP CONTROLS
xld ld_d vdd vss ld BUFx2_ASAP7_75t_R
xfl fl_en_d vdd vss fl_en BUFx2_ASAP7_75t_R
xpdn1 pdn1_d vdd vss pdn1 BUFx2_ASAP7_75t_R
xpdn2 pdn2_d vdd vss pdn2 BUFx2_ASAP7_75t_R
xpup1 pup1_d vdd vss pup1 BUFx2_ASAP7_75t_R
xpup2 pup2_d vdd vss pup2 BUFx2_ASAP7_75t_R
.ends ctrl_io
