* tt parameters
.param shift_dev_a = {0.0+corner_factor*0.0}
.param shift_dev_c = {0.0+corner_factor*0.0}
