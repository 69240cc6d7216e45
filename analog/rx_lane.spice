.subckt rx_lane padp padn ck0 ck180 iref cal force pick pd en_clk en_demux h1_6 h1_5 h1_4 h1_3 h1_2
+ h1_1 h1_0 offp_a_6 offp_a_5 offp_a_4 offp_a_3 offp_a_2 offp_a_1 offp_a_0 offn_a_6 offn_a_5
+ offn_a_4 offn_a_3 offn_a_2 offn_a_1 offn_a_0 offp_b_6 offp_b_5 offp_b_4 offp_b_3 offp_b_2 offp_b_1
+ offp_b_0 offn_b_6 offn_b_5 offn_b_4 offn_b_3 offn_b_2 offn_b_1 offn_b_0 off_ea_6 off_ea_5 off_ea_4
+ off_ea_3 off_ea_2 off_ea_1 off_ea_0 off_eb_6 off_eb_5 off_eb_4 off_eb_3 off_eb_2 off_eb_1 off_eb_0
+ dlev_7 dlev_6 dlev_5 dlev_4 dlev_3 dlev_2 dlev_1 dlev_0 rx_data_7 rx_data_6 rx_data_5 rx_data_4
+ rx_data_3 rx_data_2 rx_data_1 rx_data_0 rx_err_7 rx_err_6 rx_err_5 rx_err_4 rx_err_3 rx_err_2
+ rx_err_1 rx_err_0 clk_word vdd vss

* front end
xterm padp padn vcm vdd vss rx_term
xctle padp padn ctlep ctlen vcm cal ib_ctle pd vdd vss rx_ctle
xgain ctlep ctlen vsp vsn ib_gain pd vdd vss rx_gain
xbias iref pd ib_ctle ib_gain ib_dac ib_tail vdd vss rx_bias

* clocks
xbufa ck0 cka en_clk vdd vss clk_buf
xbufb ck180 ckb en_clk vdd vss clk_buf
xdiv ck0 ck500 ck250 clk_word en_demux vdd vss clk_div

* slicers on the bus
xdfea vsp vsn cka h1_6 h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 offp_a_6 offp_a_5 offp_a_4 offp_a_3 offp_a_2
+ offp_a_1 offp_a_0 offn_a_6 offn_a_5 offn_a_4 offn_a_3 offn_a_2 offn_a_1 offn_a_0 db force pick da
+ pd ib_dac vdd vss dfe_phase
xdfeb vsp vsn ckb h1_6 h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 offp_b_6 offp_b_5 offp_b_4 offp_b_3 offp_b_2
+ offp_b_1 offp_b_0 offn_b_6 offn_b_5 offn_b_4 offn_b_3 offn_b_2 offn_b_1 offn_b_0 da force pick db
+ pd ib_dac vdd vss dfe_phase
xerra vsp vsn cka h1_6 h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 vdd dlev_7 dlev_6 dlev_5 dlev_4 dlev_3 dlev_2
+ dlev_1 dlev_0 off_ea_6 off_ea_5 off_ea_4 off_ea_3 off_ea_2 off_ea_1 off_ea_0 ea pd ib_dac vdd vss
+ err_slicer
xerrb vsp vsn ckb h1_6 h1_5 h1_4 h1_3 h1_2 h1_1 h1_0 vss dlev_7 dlev_6 dlev_5 dlev_4 dlev_3 dlev_2
+ dlev_1 dlev_0 off_eb_6 off_eb_5 off_eb_4 off_eb_3 off_eb_2 off_eb_1 off_eb_0 eb pd ib_dac vdd vss
+ err_slicer

* demultiplexers
xdmda da cka ck500 ck250 rx_data_6 rx_data_4 rx_data_2 rx_data_0 en_demux vdd vss demux_1to4
xdmdb db ckb ck500 ck250 rx_data_7 rx_data_5 rx_data_3 rx_data_1 en_demux vdd vss demux_1to4
xdmea ea cka ck500 ck250 rx_err_6 rx_err_4 rx_err_2 rx_err_0 en_demux vdd vss demux_1to4
xdmeb eb ckb ck500 ck250 rx_err_7 rx_err_5 rx_err_3 rx_err_1 en_demux vdd vss demux_1to4

* wire load estimates
cw_ctlep ctlep vss 20f
cw_ctlen ctlen vss 20f
cw_vsp vsp vss 60f
cw_vsn vsn vss 60f
cw_cka cka vss 50f
cw_ckb ckb vss 50f
cw_ck500 ck500 vss 50f
cw_ck250 ck250 vss 50f
cw_da da vss 20f
cw_db db vss 20f
cw_ea ea vss 20f
cw_eb eb vss 20f
cw_ib_dac ib_dac vss 50f
.ends
