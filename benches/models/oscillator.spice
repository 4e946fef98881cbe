* behavioural oscillator and dividers for the settling run
* The phase is 2 pi f0 time plus an integrated deviation, so the long run keeps
* its precision. The integrator holds still in the operating point; Kvco, f0, v0, common mode and amplitude are fitted per corner.
.subckt behavioural_oscillator tank_p tank_n vctrl div800 div400 fb vss
+ f0=6.4g kvco=200meg v0=0.6 cm=0.65 amp=0.4 rs=150 vhigh=1.2 delay=0
Bdev 0 deviation i=time > 0 ? {2*3.14159265358979*kvco}*(v(vctrl)-{v0}) : 0
Cdev deviation 0 1
Rdev deviation 0 1e15
Bp tank_p_int 0 v={cm}+{amp}*sin({2*3.14159265358979*f0}*time+v(deviation))
Bn tank_n_int 0 v={cm}-{amp}*sin({2*3.14159265358979*f0}*time+v(deviation))
Rp tank_p_int tank_p {rs}
Rn tank_n_int tank_n {rs}
B800 div800 0 v={vhigh/2}*(1+tanh(12*sin(({2*3.14159265358979*f0}*(time-{delay})+v(deviation))/8)))
B400 div400 0 v={vhigh/2}*(1+tanh(12*sin(({2*3.14159265358979*f0}*(time-{delay})+v(deviation))/16)))
Bfb fb 0 v={vhigh/2}*(1+tanh(12*sin(({2*3.14159265358979*f0}*(time-{delay})+v(deviation))/32)))
.ends behavioural_oscillator
