* stand-ins for the balance testbench: ideal track-and-holds with known loads
.param ctrack=10f cdummy=10.4f

* sampler: tracks while ref is low, dummy while it is high
.subckt sampler ref tank_p tank_n sample_p sample_n vdd vss
Bgate_s gate_s vss V=v(ref, vss)
Bgate_d gate_d vss V=v(vdd, vss) - v(ref, vss)
Ssample_p tank_p sample_p gate_d vss track
Ssample_n tank_n sample_n gate_d vss track
Sdummy_p tank_p dummy_p gate_s vss track
Sdummy_n tank_n dummy_n gate_s vss track
Csample_p sample_p vss {ctrack}
Csample_n sample_n vss {ctrack}
Cdummy_p dummy_p vss {cdummy}
Cdummy_n dummy_n vss {cdummy}
.model track sw vt=0.6 vh=0 ron=10 roff=1e12
.ends sampler

* pump: a bias load only
.subckt ss_pump sample_p sample_n pulse pulse_b ibias vctrl vdd vss
Rbias ibias vss 10k
.ends ss_pump

* reference inverters, 5 ps output edges
.subckt sg13g2_inv_2 Y A VDD VSS
Bout drive VSS V=v(VDD, VSS)/(1 + exp(40*(v(A, VSS) - v(VDD, VSS)/2)))
Rout drive Y 100
.ends sg13g2_inv_2
.subckt sg13g2_inv_8 Y A VDD VSS
Bout drive VSS V=v(VDD, VSS)/(1 + exp(40*(v(A, VSS) - v(VDD, VSS)/2)))
Rout drive Y 100
.ends sg13g2_inv_8
