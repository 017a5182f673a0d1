.subckt dev_a d g s b
Mdev_a d g s b dev_a_model
