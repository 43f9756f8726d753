* settled start, so that only the measured periods are simulated

.ic v(vout)={vout_start} v(xdut.vctrl)={vctrl_start} v(xdut.xota.zero)={vdd}
.ic v(xdut.ct_a)={0.5 * vdd - 0.1 * high_range} v(xdut.cb_a)=0
.ic v(xdut.ct_b)={0.5 * vdd - 0.1 * high_range} v(xdut.cb_b)=0
.ic v(xdut.xdriver.boot_a)={vdd} v(xdut.xdriver.boot_b)={vdd} v(xdut.xdriver.soft)={vdd}

* latches as en low leaves them: switches open, bottom plates grounded and refreshed
.ic v(xdut.xdriver.sw_a_t)=0 v(xdut.xdriver.sw_a_c)={vdd}
.ic v(xdut.xdriver.sw_b_t)=0 v(xdut.xdriver.sw_b_c)={vdd}
.ic v(xdut.xdriver.sw_c_t)=0 v(xdut.xdriver.sw_c_c)={vdd}
.ic v(xdut.xdriver.ref_a_t)={vdd} v(xdut.xdriver.ref_a_c)=0
.ic v(xdut.xdriver.ref_b_t)={vdd} v(xdut.xdriver.ref_b_c)=0

* en is low only for the operating point, so the ring restarts from its held state
* and the soft-start ramp stays up
v_en en_control 0 pwl(0 0 0.5n 0 1n 1)
