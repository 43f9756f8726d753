* settled start, so that only the measured periods are simulated
.ic v(vout)={vout_start} v(xdut.vctrl)={vctrl_start} v(xdut.xota.zero)={vdd}
.ic v(xdut.ct_a)={0.5 * vdd - 0.1 * high_range} v(xdut.cb_a)=0
.ic v(xdut.ct_b)={0.5 * vdd - 0.1 * high_range} v(xdut.cb_b)=0
.ic v(xdut.xdriver.boot_a)={vdd} v(xdut.xdriver.boot_b)={vdd}
