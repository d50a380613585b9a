* count run
.param win=2
VREF  vref    0       pulse(0 {vdd} 2n {edge} {edge} {5n-edge} 10n)
