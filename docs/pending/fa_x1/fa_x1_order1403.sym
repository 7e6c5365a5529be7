cell FA_X1
set wpc  0.71u
set wnc  0.5u
set wps  0.71u
set wns  0.5u
set wpi  0.71u
set wni  0.3u
set wni2 0.4u
set wpi2 0.71u
set wd1  0.3u
set wd2  2.35u
set ld2  0.58u
set nd2  16
pin A input
pin B input
pin CI input
pin S output
pin CO output
pin VPHI power
pin VPHIB ground
pin VSS ground
pin VDD power
net X COB SN 
node NC1_1 PC1_1 NC2_1 PC2_1 NC3_1 PC3_1 NS4_1 PS4_1 NS1_1 NS1_2 PS1_1 PS1_2 NS3_1 PS3_1 NS2_1 PS2_1
pcontacts high
break n 2
nmos MNC10 B COB NC1_1 w=$wnc
nmos MNC11 A NC1_1 X w=$wnc
nmos MNC20 A X NC2_1 w=$wnc
nmos MNC21 CI NC2_1 COB w=$wnc
nmos MNC30 B COB NC3_1 w=$wnc
nmos MNC31 CI NC3_1 X w=$wnc
nmos MNS40 CI X NS4_1 w=$wns
nmos MNS41 COB NS4_1 SN w=$wns
nmos MNS10 A SN NS1_1 w=$wns
nmos MNS11 CI NS1_1 NS1_2 w=$wns
nmos MNS12 B NS1_2 X w=$wns
nmos MNS30 B X NS3_1 w=$wns
nmos MNS31 COB NS3_1 SN w=$wns
nmos MNS20 COB SN NS2_1 w=$wns
nmos MNS21 A NS2_1 X w=$wns
nmos MNI2 COB X CO w=$wni2
nmos MNI1 SN X S w=$wni nf=2
ndiode D2 X VPHIB w=$wd2 l=$ld2 nf=$nd2
pdiode D1COB VPHI COB w=$wd1
pmos MPC10 B COB PC1_1 w=$wpc
pmos MPC11 A PC1_1 VPHI w=$wpc
pmos MPC20 A VPHI PC2_1 w=$wpc
pmos MPC21 CI PC2_1 COB w=$wpc
pmos MPC30 B COB PC3_1 w=$wpc
pmos MPC31 CI PC3_1 VPHI w=$wpc
pmos MPS40 CI VPHI PS4_1 w=$wps
pmos MPS41 COB PS4_1 SN w=$wps
pmos MPS10 A SN PS1_1 w=$wps
pmos MPS11 CI PS1_1 PS1_2 w=$wps
pmos MPS12 B PS1_2 VPHI w=$wps
pmos MPS30 B VPHI PS3_1 w=$wps
pmos MPS31 COB PS3_1 SN w=$wps
pmos MPS20 COB SN PS2_1 w=$wps
pmos MPS21 A PS2_1 VPHI w=$wps
pmos MPI2 COB VPHI CO w=$wpi2
pmos MPI1 SN VPHI S w=$wpi nf=2
pdiode D1S   VPHI S         w=$wd1
break p
pdiode D1CO  VPHI CO flip   w=$wd1
pdiode D1SN  VPHI SN        w=$wd1
