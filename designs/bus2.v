// Two chardrift__einvp_1 with complementary enables drive one bus net: one from an oai22, one from a
// transmission-gate mux, so every own cell of the library is timed. Structural; Yosys only links it.
module bus2 (a1, a2, b1, b2, d0, d1, s, en, y);
  input a1, a2, b1, b2, d0, d1, s, en;
  output y;
  wire n_oai, n_mux, en_b, bus;

  chardrift__oai22_1 u_oai (.A1(a1), .A2(a2), .B1(b1), .B2(b2), .Y(n_oai));
  chardrift__mux2t_1 u_mux (.A0(d0), .A1(d1), .S(s), .X(n_mux));
  sky130_fd_sc_hd__inv_1 u_en (.A(en), .Y(en_b));
  chardrift__einvp_1 u_drv0 (.A(n_oai), .TE(en), .Z(bus));
  chardrift__einvp_1 u_drv1 (.A(n_mux), .TE(en_b), .Z(bus));
  sky130_fd_sc_hd__inv_1 u_rcv (.A(bus), .Y(y));
endmodule
