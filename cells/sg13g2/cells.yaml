# chardrift cells for the kit sg13g2 (`chardrift char cells/sg13g2/ --kit sg13g2`): pins, function,
# kit grid source and area of each twin. Netlists are cells/sg13g2/<name>.spice (own netlists), each
# copying w, l and ng of the kit's netlist of the same cell (libs.ref/sg13g2_stdcell/spice); w and l
# carry the suffix u because the derived devices take metres. The kit's ad, as, pd and ps are not
# copied: the device computes them from w, ng and its own z1 and z2, which gives the kit's values
# for these five cells. Supply ports keep chardrift's names (VPWR, VGND, VPB, VNB); the kit's cells
# have VDD and VSS. Index grids are the kit cell's, read from the kit Liberty at run time, plus
# `extra_index_1` / `extra_index_2` (ns / pF) where 5% between points needs them; `area` is the kit's
# LEF macro (width x height in um). The extra points were chosen once by `python3 tools/choose_grid.py
# cells/sg13g2/ --kit sg13g2 --geometric --rounds 5 --write` (fresh and hot_cycle aged views; four
# rounds with 579, 372, 66 and 0 midpoints beyond 4% and 1.5 ps).
cells:
  sg13g2_inv_1:
    inputs: [A]
    outputs: {Y: "!A"}
    three_state: false
    grid: sg13g2_inv_1
    area: 5.4432        # 1.44 x 3.78
    extra_index_1: [0.04239, 0.069495, 0.2517, 0.4851, 0.9519, 1.8852]
    extra_index_2: [0.002199, 0.004837, 0.01064]
  sg13g2_inv_4:
    inputs: [A]
    outputs: {Y: "!A"}
    three_state: false
    grid: sg13g2_inv_4
    area: 10.8864       # 2.88 x 3.78
    extra_index_1: [0.04239, 0.069495, 0.1353, 0.2517, 0.4851, 0.9519, 1.8852]
    extra_index_2: [0.00311, 0.009675, 0.0198825, 0.03009, 0.061845]
  sg13g2_nand2_1:
    inputs: [A, B]
    outputs: {Y: "!(A&B)"}
    three_state: false
    grid: sg13g2_nand2_1
    area: 7.2576        # 1.92 x 3.78
    extra_index_1: [0.04239, 1.8852]
    extra_index_2: [0.002199, 0.004837, 0.01064]
  sg13g2_nand3_1:
    inputs: [A, B, C]
    outputs: {Y: "!(A&B&C)"}
    three_state: false
    grid: sg13g2_nand3_1
    area: 9.072         # 2.40 x 3.78
    extra_index_1: [0.04239]
    extra_index_2: [0.004837, 0.01064]
  sg13g2_buf_1:
    inputs: [A]
    outputs: {X: "A"}
    three_state: false
    grid: sg13g2_buf_1
    area: 7.2576        # 1.92 x 3.78
    extra_index_2: [0.004837]
