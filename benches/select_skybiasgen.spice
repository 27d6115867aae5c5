* Block under test: skybiasgen, 1.2 V
.param block_hv = 0
