# chardrift cells: pins, function, three_state, kit grid source and area of each cell.
# Netlists are cells/<name>.spice (own netlists). Twins keep the kit's names and use the kit cell's
# index grids (read from the kit Liberty at run time); `area` is the footprint of the kit's LEF
# macro of the same name (width x height in um). `extra_index_1` / `extra_index_2` (ns / pF) are
# points added to the kit's grid where 5% between points needs them; the kit's points are kept.
cells:
  sky130_fd_sc_hd__inv_1:
    inputs: [A]
    outputs: {Y: "!A"}
    three_state: false
    grid: sky130_fd_sc_hd__inv_1
    area: 3.7536        # 1.38 x 2.72
  sky130_fd_sc_hd__inv_4:
    inputs: [A]
    outputs: {Y: "!A"}
    three_state: false
    grid: sky130_fd_sc_hd__inv_4
    area: 6.256         # 2.30 x 2.72
  sky130_fd_sc_hd__nand3_1:
    inputs: [A, B, C]
    outputs: {Y: "!(A&B&C)"}
    three_state: false
    grid: sky130_fd_sc_hd__nand3_1
    area: 5.0048        # 1.84 x 2.72
  sky130_fd_sc_hd__nand2_1:
    inputs: [A, B]
    outputs: {Y: "!(A&B)"}
    three_state: false
    grid: sky130_fd_sc_hd__nand2_1
    area: 3.7536        # 1.38 x 2.72
  sky130_fd_sc_hd__buf_1:
    inputs: [A]
    outputs: {X: "A"}
    three_state: false
    grid: sky130_fd_sc_hd__buf_1
    area: 3.7536        # 1.38 x 2.72
