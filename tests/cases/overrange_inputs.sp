* overrange: inputs up to 20 % past full scale, Vdiff in V at VREF = 1 V, in groups of three:
* an ordinary input, one past full scale, an ordinary input. The first of each group is the
* conversion in progress when the input past full scale arrives (inputs change half a
* conversion after each sampling instant), the third the conversion after it. Ordinary inputs
* sit at code centres ((c - 511)/512), so a shift of half an LSB moves a code. Full scale is
* +-1 V: 1.2 V takes one side to -0.1 V and the other to 1.1 V about the 0.5 V common mode.
.param v0 = 0
.param v1 = {129/512}
.param v2 = 1.05
.param v3 = {-127/512}
.param v4 = {385/512}
.param v5 = -1.05
.param v6 = {-383/512}
.param v7 = {-255/512}
.param v8 = 1.10
.param v9 = {257/512}
.param v10 = {1/512}
.param v11 = -1.10
.param v12 = {-509/512}
.param v13 = {129/512}
.param v14 = 1.20
.param v15 = {-127/512}
.param v16 = {385/512}
.param v17 = -1.20
.param v18 = {510/512}
