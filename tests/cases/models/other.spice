.lib typical
.param from_other = 1
.subckt dev_a d g s b
Mdev_a d g s b dev_a_model vth0 = {from_other}
.ends dev_a
.endl typical
