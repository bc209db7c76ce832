* convert: DC inputs across full scale, Vdiff in V at the centre of each code
* (code centre (c - 511)/512 at VREF = 1 V)
.param v0 = 0
.param v1 = {-509/512}
.param v2 = {510/512}
.param v3 = {-480/512}
.param v4 = {-479/512}
.param v5 = {-384/512}
.param v6 = {-383/512}
.param v7 = {-256/512}
.param v8 = {-255/512}
.param v9 = {-128/512}
.param v10 = {-127/512}
.param v11 = {0/512}
.param v12 = {1/512}
.param v13 = {128/512}
.param v14 = {129/512}
.param v15 = {256/512}
.param v16 = {257/512}
.param v17 = {384/512}
.param v18 = {385/512}
.param v19 = {480/512}
.param v20 = {481/512}
