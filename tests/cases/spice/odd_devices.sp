* cells with transistors the rewriter must refuse
.subckt NOFIN_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08
.ends
.subckt ODDMODEL_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS weird_rvt L=2e-08 W=8.1e-08 nfin=2
.ends
.subckt NOCALLEE_ASAP7_75t_R VSS VDD A Y
x_PM_NOCALLEE%A VSS A PM_NOCALLEE%A
.ends
.subckt SPACED_ASAP7_75t_R VSS VDD A Y
M1 Y A VDD VDD pmos_rvt L = 2e-08 W = 8.1e-08
+ nfin = 2 $X=0.1
+ $Y=0.2
.ends
