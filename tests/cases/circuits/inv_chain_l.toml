verilog = "inv_chain_l.v"
top = "inv_chain_l"

[inputs.a]
slew_ps = 5.0
initial = 0
# the narrowest pulses of the train that reach y are 11 ps positive and 11 ps negative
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
    [2676.0, 1], [2687.0, 0],
    [2987.0, 1], [2996.5, 0],
    [3296.5, 1], [3305.5, 0],
    [3605.5, 1], [3613.0, 0],
    [3913.0, 1], [3919.25, 0],
    # settled rise, then negative pulses
    [4219.25, 1],
    [4519.25, 0], [4619.25, 1],
    [4919.25, 0], [4969.25, 1],
    [5269.25, 0], [5299.25, 1],
    [5599.25, 0], [5619.25, 1],
    [5919.25, 0], [5933.25, 1],
    [6233.25, 0], [6245.25, 1],
    [6545.25, 0], [6556.25, 1],
    [6856.25, 0], [6865.75, 1],
    [7165.75, 0], [7174.75, 1],
    [7474.75, 0], [7482.25, 1],
    [7782.25, 0], [7788.5, 1],
    # settled fall
    [8088.5, 0],
]

[outputs.y]
load_cell = "INVx2_ASAP7_75t_L"
load_pin = "A"
load_stages = 2
