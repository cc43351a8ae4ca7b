* test case
.param t_vq=0 t_vdd=1000n t_rst=1010n cspad=1p
