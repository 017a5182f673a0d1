* devices
.option scale=1.0u

.param
* a comment between a statement and its continuation
+ depth_dev_a = {shift_dev_a*2} ; unused_global in a comment
+ depth_dev_c = {shift_dev_c*2}
.param unused_global = 3
.param base_depth = 0.1

* dev_a keeps its model inside
.subckt dev_a d g s b
.param l = 1 w = 1
Mdev_a d g s b dev_a_model l = {l} w = {w}
* + vth0 = {unused_global}
.model dev_a_model.0 nmos
+ level = 54 vth0 = {depth_dev_a+base_depth}
.ends dev_a

* dev_b takes its model from outside
.subckt dev_b d g s b
Mdev_b d g s b dev_b_model
.ends dev_b
.model dev_b_model.0 nmos level=54
.model dev_c_model.0 nmos level=54
