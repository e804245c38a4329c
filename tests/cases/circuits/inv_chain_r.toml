verilog = "inv_chain_r.v"
top = "inv_chain_r"

[inputs.a]
slew_ps = 5.0
initial = 0
# the narrowest pulses of the train that reach y are 12.5 ps positive and 13.5 ps negative
# every narrower one dies in the chain (glitch train run at a 0.25 ps step)
edges = [
    # settled edge pair
    [50.0, 1], [350.0, 0],
    # positive pulses
    [650.0, 1], [750.0, 0],
    [1050.0, 1], [1100.0, 0],
    [1400.0, 1], [1430.0, 0],
    [1730.0, 1], [1750.0, 0],
    [2050.0, 1], [2066.0, 0],
    [2366.0, 1], [2380.0, 0],
    [2680.0, 1], [2693.5, 0],
    [2993.5, 1], [3006.0, 0],
    [3306.0, 1], [3317.0, 0],
    [3617.0, 1], [3627.0, 0],
    [3927.0, 1], [3936.0, 0],
    [4236.0, 1], [4243.0, 0],
    # settled rise, then negative pulses
    [4543.0, 1],
    [4843.0, 0], [4943.0, 1],
    [5243.0, 0], [5293.0, 1],
    [5593.0, 0], [5623.0, 1],
    [5923.0, 0], [5943.0, 1],
    [6243.0, 0], [6259.0, 1],
    [6559.0, 0], [6573.0, 1],
    [6873.0, 0], [6886.5, 1],
    [7186.5, 0], [7199.0, 1],
    [7499.0, 0], [7510.0, 1],
    [7810.0, 0], [7820.0, 1],
    [8120.0, 0], [8129.0, 1],
    [8429.0, 0], [8436.0, 1],
    # settled fall
    [8736.0, 0],
]

[outputs.y]
load_cell = "INVx2_ASAP7_75t_R"
load_pin = "A"
load_stages = 2
