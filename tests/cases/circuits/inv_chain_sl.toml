verilog = "inv_chain_sl.v"
top = "inv_chain_sl"

[inputs.a]
slew_ps = 5.0
initial = 0
# the narrowest pulses of the train that reach y are 9 ps positive and 9.5 ps negative
# every narrower one dies in the chain (glitch train run at a 0.25 ps step)
edges = [
    # settled edge pair
    [50.0, 1], [350.0, 0],
    # positive pulses
    [650.0, 1], [750.0, 0],
    [1050.0, 1], [1100.0, 0],
    [1400.0, 1], [1430.0, 0],
    [1730.0, 1], [1750.0, 0],
    [2050.0, 1], [2064.0, 0],
    [2364.0, 1], [2376.0, 0],
    [2676.0, 1], [2686.0, 0],
    [2986.0, 1], [2995.5, 0],
    [3295.5, 1], [3304.5, 0],
    [3604.5, 1], [3611.5, 0],
    [3911.5, 1], [3917.75, 0],
    # settled rise, then negative pulses
    [4217.75, 1],
    [4517.75, 0], [4617.75, 1],
    [4917.75, 0], [4967.75, 1],
    [5267.75, 0], [5297.75, 1],
    [5597.75, 0], [5617.75, 1],
    [5917.75, 0], [5931.75, 1],
    [6231.75, 0], [6243.75, 1],
    [6543.75, 0], [6553.75, 1],
    [6853.75, 0], [6863.25, 1],
    [7163.25, 0], [7172.25, 1],
    [7472.25, 0], [7479.25, 1],
    [7779.25, 0], [7785.5, 1],
    # settled fall
    [8085.5, 0],
]

[outputs.y]
load_cell = "INVx2_ASAP7_75t_SL"
load_pin = "A"
load_stages = 2
