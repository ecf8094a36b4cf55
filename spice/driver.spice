* driver: analog top of Tayreceiverdriver

.subckt driver inp inn outp outn vref ibias_ota_p ibias_ota_n ibias_cmp ibias_car
+ cal rst trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_p5 trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5
+ cmp_p cmp_n vdd vss

* reference taps and carrier
xtaps vref vhi vmid vlo vss reference_divider
xcarrier tri ibias_car ibias_cmp cal_a vhi vmid vlo vdd vss carrier

* channels, crossed so that the load follows inp - inn
xchan_p inn outp outp tri vmid cal_a rst_a tp0 tp1 tp2 tp3 tp4 tp5 cmpp_a ibias_ota_p ibias_cmp vdd vss channel
xchan_n inp outn outn tri vmid cal_a rst_a tn0 tn1 tn2 tn3 tn4 tn5 cmpn_a ibias_ota_n ibias_cmp vdd vss channel

* logic interface
xbuf_cal cal_a cal vdd vss sg13g2_buf_1
xbuf_rst rst_a rst vdd vss sg13g2_buf_1
xbuf_tp0 tp0 trim_p0 vdd vss sg13g2_buf_1
xbuf_tp1 tp1 trim_p1 vdd vss sg13g2_buf_1
xbuf_tp2 tp2 trim_p2 vdd vss sg13g2_buf_1
xbuf_tp3 tp3 trim_p3 vdd vss sg13g2_buf_1
xbuf_tp4 tp4 trim_p4 vdd vss sg13g2_buf_1
xbuf_tp5 tp5 trim_p5 vdd vss sg13g2_buf_1
xbuf_tn0 tn0 trim_n0 vdd vss sg13g2_buf_1
xbuf_tn1 tn1 trim_n1 vdd vss sg13g2_buf_1
xbuf_tn2 tn2 trim_n2 vdd vss sg13g2_buf_1
xbuf_tn3 tn3 trim_n3 vdd vss sg13g2_buf_1
xbuf_tn4 tn4 trim_n4 vdd vss sg13g2_buf_1
xbuf_tn5 tn5 trim_n5 vdd vss sg13g2_buf_1
xbuf_cmp_p cmp_p cmpp_a vdd vss sg13g2_buf_1
xbuf_cmp_n cmp_n cmpn_a vdd vss sg13g2_buf_1

.ends driver
