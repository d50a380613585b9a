* count run
.param b_lo=3    vt_lo=0.2
.param b_hi=1    vt_hi=0.6
.param win=2
VREF  vref    0       pulse(0 {vdd} 2n {edge} {edge} {5n-edge} 10n)
