* broken   a kit library whose tt section never ends
.lib tt
.param corner_factor=1
.param mismatch_factor=1
