* Block under test: skybiasgen_hv, 3.3 V
.param block_hv = 1
