// Two chardrift__einvp_1 with complementary enables drive one bus net into an inv_1 (the bus slew test).
module bus_einvp (a1, a2, en, y);
  input a1, a2, en;
  output y;
  wire bus, en_b;

  sky130_fd_sc_hd__inv_1 u_en (.A(en), .Y(en_b));
  chardrift__einvp_1 u_drv1 (.A(a1), .TE(en), .Z(bus));
  chardrift__einvp_1 u_drv2 (.A(a2), .TE(en_b), .Z(bus));
  sky130_fd_sc_hd__inv_1 u_rcv (.A(bus), .Y(y));
endmodule
