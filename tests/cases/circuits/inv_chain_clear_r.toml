verilog = "inv_chain_clear_r.v"
top = "inv_chain_clear_r"

[inputs.a]
slew_ps = 5.0
initial = 0
# every pulse either reaches y wide or dies at g1, where its T in the replayer's frame lies more
# than 1 ps below the channel's edge, so no stage cancels a pulse inside the window between the
# channel's edge and the chain's own; the 2.5 and 1.5 ps pulses are triangles of cut ramps
edges = [
    # settled edge pair
    [50.0, 1], [350.0, 0],
    # positive pulses
    [650.0, 1], [750.0, 0],
    [1050.0, 1], [1090.0, 0],
    [1390.0, 1], [1410.0, 0],
    [1710.0, 1], [1712.5, 0],
    [2012.5, 1], [2014.0, 0],
    # settled rise, then negative pulses
    [2315.0, 1],
    [2615.0, 0], [2715.0, 1],
    [3015.0, 0], [3055.0, 1],
    [3355.0, 0], [3375.0, 1],
    [3675.0, 0], [3677.5, 1],
    [3977.5, 0], [3979.0, 1],
    # settled fall
    [4280.0, 0],
]

[outputs.y]
load_cell = "INVx2_ASAP7_75t_R"
load_pin = "A"
load_stages = 2
