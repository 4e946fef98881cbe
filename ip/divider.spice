* alsspll feedback divider
.subckt divider clk en div800 div400 fb clk100 vdd vss

* TSPC ripple, 3.2 GHz down to 400 MHz
* The first two stages run at full size to keep the 6.4 GHz input fast and
* to drive the second clock input. The 800 and 400 MHz stages are half size.
Xstage1 clk d3200 vdd vss tspc_stage s=1
Xstage2 d3200 d1600 vdd vss tspc_stage s=0.7
Xstage3 d1600 d800 vdd vss tspc_stage s=0.5
Xstage4 d800 d400 vdd vss tspc_stage s=0.5

* reset from en
Xreset reset_b en vdd vss sg13g2_buf_1

* kit flip-flops, 200 and 100 MHz
Xclock400 ck400 d400 vdd vss sg13g2_buf_1
Xff200 q200 q200_n ck400 q200_n reset_b vdd vss sg13g2_dfrbp_1
Xff100 q100 q100_n q200 q100_n reset_b vdd vss sg13g2_dfrbp_1

* output buffers
Xbuf800 div800 d800 vdd vss sg13g2_buf_2
Xbuf400 div400 d400 vdd vss sg13g2_buf_1
Xbuffb fb q200 vdd vss sg13g2_buf_2
Xbuf100 clk100 q100 vdd vss sg13g2_buf_1

* wiring
XW1 d3200 vss cparasitic c=2f
XW2 d1600 vss cparasitic c=2f
XW3 d800 vss cparasitic c=2f
XW4 d400 vss cparasitic c=2f
XW5 ck400 vss cparasitic c=1f
XW6 q200 vss cparasitic c=1f
XW7 reset_b vss cparasitic c=2f
.ends
