* DEMO_INV names a parasitic network for Y that is absent

.subckt PM_DEMO_INV%A vss 5 3 4
r1 5 3 10.5 $w=1e-08 $layer=M1
r2 3 4 2.5 $w=1e-08 $layer=Gate_1
c1 3 vss 0.01f
.ends

.subckt DEMO_INV VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.071
+ $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.071 $Y=0.162
x_PM_DEMO_INV%A vss A N_M0_g N_M1_g
+ PM_DEMO_INV%A
x_PM_DEMO_INV%Y vss Y N_M0_d N_M1_d PM_DEMO_INV%Y
.ends

.subckt DEMO_BUF VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08
+ W=2.7e-08 nfin=1 $X=0.071 $Y=0.027
M1 Y A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
x_PM_DEMO_INV%A vss A N_M0_g N_M1_g PM_DEMO_INV%A
.ends
