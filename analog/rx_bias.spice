.subckt rx_bias iref pd ib_ctle ib_gain ib_dac ib_tail vdd vss
* placeholder, replaced by the transistor cell
.ends
