* route and amplitude threshold held off
vroutex routex 0 0
vpolx polx 0 0
vthr0x thr0x 0 0
vthr1x thr1x 0 0
vthr2x thr2x 0 0
vthr3x thr3x 0 0
vthr4x thr4x 0 0
