handover stand-in, known waveforms in place of the pfd, pump and filter
.param phase_ps=2000
.param kick_step=300 early_kick=1m late_kick=-1.5m hold_step=-1

* supply
Vdd vdd 0 1.2

* filter capacitors under the kit's instance names, C1 20 pF and C2 5 pF
.subckt cap_cmim plus minus c=1p
C1 plus minus {c}
.ends

* plate and vctrl step at 8 ns
.subckt loop_filter vctrl vss plate_step=0 vctrl_step=0
XC1a plate vss cap_cmim c=4p
XC1b plate vss cap_cmim c=4p
XC1c plate vss cap_cmim c=4p
XC1d plate vss cap_cmim c=4p
XC1e plate vss cap_cmim c=4p
XC2 vctrl vss cap_cmim c=5p
Vplate plate vss pwl(0 0.6 8n 0.6 8.1n {0.6+plate_step})
Vvctrl vctrl vss pwl(0 0.6 8n 0.6 8.1n {0.6+vctrl_step})
.ends

* pump enable going off 150 ps after helper_en
.subckt helper_pump helper_en vss delay=0
Ven_b en_b vss pwl(0 0 {7n+delay+phase_ps*1p} 0 {7.02n+delay+phase_ps*1p} 1.2)
.ends

* One side moves the plate by 1 mV and vctrl by 2 mV in every case. At kick_step the
* plate moves by kick more and vctrl by 6 kick more, a settled change of 2 kick.
.subckt handover vdd vss skew=0 kick=0 off_delay=0
Vref ref vss pulse(0 1.2 2n 20p 20p 3.5n 5n)
Vfb fb vss pulse(0 1.2 {2n+skew} 20p 20p 2.5n 5n)
Vup up vss pulse(0 1.2 2.2n 20p 20p 0.4n 5n)
Vdn dn vss pulse(0 1.2 {2.2n+skew} 20p 20p 0.5n 5n)
Vhelper helper_en vss pwl(0 1.2 {phase_ps == hold_step ? 20n : 7n+skew+phase_ps*1p} 1.2
+ {phase_ps == hold_step ? 20.02n : 7.02n+skew+phase_ps*1p} 0)
Xhelper helper_en vss helper_pump delay={skew+off_delay}
Xfilter vctrl vss loop_filter plate_step={1m + (phase_ps == kick_step ? kick : 0)}
+ vctrl_step={2m + (phase_ps == kick_step ? 6*kick : 0)}
.ends

Xearly vdd 0 handover skew=-20p kick={early_kick} off_delay=150p
Xlate vdd 0 handover skew=20p kick={late_kick} off_delay=150p
