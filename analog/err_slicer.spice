.subckt err_slicer inp inn ck h1_6 h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 hsign dlev_7 dlev_6 dlev_5 dlev_4
+ dlev_3 dlev_2 dlev_1 dlev_0 off_6 off_5 off_4 off_3 off_2 off_1 off_0 e ib_dac vdd vss
* placeholder, replaced by the transistor cell
.ends
