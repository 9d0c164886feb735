* Test case: fixture lines with a value of its own for every element
.param src_dtemp=-10.15
rsrc src blk 47 dtemp={src_dtemp}
cblk blk sense 12p
vsense sense rf_pin dc 0
rmix rf_out 0 1.9k noisy=0
cmix rf_out 0 100f
