test deck that drives the inputs of blk
vclock clk 0 pulse(0 1.2 50n 1n 1n 49n 100n)
ven en 0 1.2
vd1 d_1 0 0
vd0 d_0 0 0
