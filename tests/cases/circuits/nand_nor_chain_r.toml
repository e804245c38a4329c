verilog = "nand_nor_chain_r.v"
top = "nand_nor_chain_r"

[inputs.a]
slew_ps = 5.0
initial = 0
# the narrowest pulses of the train that reach y are 19 ps positive and 38 ps negative
# every narrower one dies in the chain (glitch train run at a 0.25 ps step)
edges = [
    # settled edge pair
    [50.0, 1], [350.0, 0],
    # positive pulses
    [650.0, 1], [750.0, 0],
    [1050.0, 1], [1110.0, 0],
    [1410.0, 1], [1450.0, 0],
    [1750.0, 1], [1780.0, 0],
    [2080.0, 1], [2104.0, 0],
    [2404.0, 1], [2424.0, 0],
    [2724.0, 1], [2743.0, 0],
    [3043.0, 1], [3058.0, 0],
    [3358.0, 1], [3371.0, 0],
    [3671.0, 1], [3680.0, 0],
    # settled rise, then negative pulses
    [3980.0, 1],
    [4280.0, 0], [4380.0, 1],
    [4680.0, 0], [4740.0, 1],
    [5040.0, 0], [5090.0, 1],
    [5390.0, 0], [5432.0, 1],
    [5732.0, 0], [5772.0, 1],
    [6072.0, 0], [6110.0, 1],
    [6410.0, 0], [6444.0, 1],
    [6744.0, 0], [6776.0, 1],
    [7076.0, 0], [7100.0, 1],
    [7400.0, 0], [7422.0, 1],
    [7722.0, 0], [7738.0, 1],
    [8038.0, 0], [8053.0, 1],
    # settled fall
    [8353.0, 0],
]

[outputs.y]
load_cell = "NAND2xp33_ASAP7_75t_R"
load_pin = "A"
load_stages = 2
