# chardrift cells: pins, function, three_state, kit grid source and area of each cell.
# Netlists are cells/<name>.spice (own netlists). Twins keep the kit's names and use the kit cell's
# index grids (read from the kit Liberty at run time); `area` is the footprint of the kit's LEF
# macro of the same name (width x height in um). `extra_index_1` / `extra_index_2` (ns / pF) are
# points added to the kit's grid where 5% between points needs them; the kit's points are kept.
# The extra points were chosen once by `python3 tools/choose_grid.py cells/ --rounds 3` (fresh and
# hot_cycle aged views; three rounds, the last with no midpoint beyond 4% and 1.5 ps); the own cells'
# by `python3 tools/choose_grid.py cells/ --cells chardrift__oai22_1,chardrift__mux2t_1,chardrift__einvp_1
# --rounds 3 --write` (two rounds, the second with no midpoint beyond). Under the disable definition
# below, `python3 tools/choose_grid.py cells/ --cells chardrift__einvp_1 --rounds 3` finds no
# midpoint of einvp beyond in its first round, so its points stand. These points are carried to
# the other corners at the same fraction of the same kit interval. `corner_extra_index` holds each
# corner's own points on top of them, chosen at that corner (fresh and hot_cycle) by
# `python3 tools/choose_grid.py cells/ --cells <the corner sample> --corner <corner> --rounds 4
# --write` (two rounds at ss_100C_1v60 and at ff_n40C_1v95, the second with no midpoint beyond),
# counting only midpoints inside the corner's max_transition and max_capacitance.
# Own cells (chardrift__*) take the index grids of the kit cell named by `grid` and the area of
# its LEF macro; `arc_when: true` gives every timing group its sensitising condition as `when`,
# `three_state` is the condition under which the output is high impedance, and `disable` defines
# the three_state_disable measurement, the driver's own turn-off: the output is held at `hold_vdd`
# x VDD by an ideal source, and the delay runs from the enable at its input threshold to the moment
# after which the channel current of the output devices (each device with its drain or source on
# the output), counted in its direction before the enable moved, stays below `current_pct` % of its
# value then. The source fixes the output, so the delay does not depend on the load, and the
# disable transitions are written as scalar 0, as in the kit.
cells:
  sky130_fd_sc_hd__inv_1:
    inputs: [A]
    outputs: {Y: "!A"}
    three_state: false
    grid: sky130_fd_sc_hd__inv_1
    area: 3.7536        # 1.38 x 2.72
    extra_index_1: [0.08780345, 0.2023925, 0.466527, 0.8630572, 1.075371, 1.287686]
    extra_index_2: [0.000917585, 0.00189271, 0.00245025, 0.006542975, 0.01747191, 0.04665575]
    corner_extra_index:
      ss_100C_1v60: {index_1: [0.916163], index_2: [0.00075738]}
      ff_n40C_1v95: {index_1: [0.374419, 0.558635, 0.7569001, 0.9692141, 1.181529, 1.393843], index_2: [0.005646608]}
  sky130_fd_sc_hd__inv_4:
    inputs: [A]
    outputs: {Y: "!A"}
    three_state: false
    grid: sky130_fd_sc_hd__inv_4
    area: 6.256         # 2.30 x 2.72
    extra_index_1: [0.08780345, 0.2023925, 0.466527, 0.8630572, 1.075371, 1.287686]
    extra_index_2: [0.001056375, 0.00340734, 0.008096147, 0.01099037, 0.02611415, 0.0354495, 0.1143426, 0.368812]
  sky130_fd_sc_hd__nand3_1:
    inputs: [A, B, C]
    outputs: {Y: "!(A&B&C)"}
    three_state: false
    grid: sky130_fd_sc_hd__nand3_1
    area: 5.0048        # 1.84 x 2.72
    extra_index_1: [0.2023925, 0.466527, 1.075371]
    extra_index_2: [0.00089429, 0.00230473, 0.00593967, 0.01530748, 0.0394499]
  sky130_fd_sc_hd__nand2_1:
    inputs: [A, B]
    outputs: {Y: "!(A&B)"}
    three_state: false
    grid: sky130_fd_sc_hd__nand2_1
    area: 3.7536        # 1.38 x 2.72
    extra_index_1: [0.2023925, 0.466527, 1.075371, 1.287686]
    extra_index_2: [0.000908275, 0.00185406, 0.00239157, 0.00629723, 0.01658118, 0.04365985]
    corner_extra_index:
      ss_100C_1v60: {index_1: [0.0537714, 0.1514885], index_2: [0.00074189, 0.001822545, 0.002532515, 0.00359747]}
      ff_n40C_1v95: {index_1: [0.863057, 1.181529, 1.393843], index_2: [0.00549032]}
  sky130_fd_sc_hd__buf_1:
    inputs: [A]
    outputs: {X: "A"}
    three_state: false
    grid: sky130_fd_sc_hd__buf_1
    area: 3.7536        # 1.38 x 2.72
    extra_index_1: [1.075371]
    extra_index_2: [0.000881605, 0.00222729]
    corner_extra_index:
      ss_100C_1v60: {index_1: [1.202365], index_2: [0.000732725, 0.001198175, 0.002096915]}
      ff_n40C_1v95: {index_1: [0.466527], index_2: [0.000706795, 0.001120385, 0.001876087]}
  chardrift__oai22_1:
    inputs: [A1, A2, B1, B2]
    outputs: {Y: "!((A1|A2)&(B1|B2))"}
    three_state: false
    grid: sky130_fd_sc_hd__o22ai_1
    area: 6.256         # 2.30 x 2.72
    extra_index_1: [0.466527, 1.075371]
    extra_index_2: [0.000824005, 0.00189193, 0.0043439, 0.009973675, 0.0228997, 0.0525781]
  chardrift__mux2t_1:
    inputs: [A0, A1, S]
    outputs: {X: "(A0&!S)|(A1&S)"}
    three_state: false
    grid: sky130_fd_sc_hd__mux2_1
    area: 11.2608       # 4.14 x 2.72
    arc_when: true
    extra_index_1: [1.075371]
    extra_index_2: [0.000912425, 0.002417665, 0.00640611]
  chardrift__einvp_1:
    inputs: [A, TE]
    outputs: {Z: "!A"}
    three_state: "!TE"
    grid: sky130_fd_sc_hd__einvp_1
    area: 6.256         # 2.30 x 2.72
    arc_when: true
    disable: {hold_vdd: 0.5, current_pct: 10}
    extra_index_1: [0.466527, 1.075371]
    extra_index_2: [0.00275429, 0.00384382, 0.00636582, 0.01220364, 0.0257168, 0.0569966]
    corner_extra_index:
      ss_100C_1v60: {index_1: [0.426784], index_2: [0.00265491, 0.00305733, 0.00378363, 0.00483381, 0.006729225]}
      ff_n40C_1v95: {index_1: [0.2023925, 0.863057, 1.287686], index_2: [0.002573205, 0.002935615, 0.003560712, 0.004448497, 0.005979768, 0.008154523]}
