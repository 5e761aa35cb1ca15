// a gate-level chain through the six lpflow cells: a clock buffer driving a clock inverter, whose output goes through
// the two input isolation cells to d_out, and an isolation buffer driving the large one; every internal net has an
// aggressor port of its own
module lpflow_path (clk_in, sleep_b, sleep, a_in, iso_sleep, agg_ck, agg_ckb, agg_d1, agg_iso, d_out, iso_out);
  input clk_in;
  input sleep_b;
  input sleep;
  input a_in;
  input iso_sleep;
  input agg_ck;
  input agg_ckb;
  input agg_d1;
  input agg_iso;
  output d_out;
  output iso_out;

  wire n_ck;
  wire n_ckb;
  wire n_d1;
  wire n_iso;

  sky130_fd_sc_hd__lpflow_clkbufkapwr_8 u_ckbuf (.A(clk_in), .X(n_ck));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 u_ckinv (.A(n_ck), .Y(n_ckb));
  sky130_fd_sc_hd__lpflow_inputiso1n_1 u_iso1n (.A(n_ckb), .SLEEP_B(sleep_b), .X(n_d1));
  sky130_fd_sc_hd__lpflow_inputiso0p_1 u_iso0p (.A(n_d1), .SLEEP(sleep), .X(d_out));
  sky130_fd_sc_hd__lpflow_isobufsrc_2 u_isobuf (.A(a_in), .SLEEP(iso_sleep), .X(n_iso));
  sky130_fd_sc_hd__lpflow_isobufsrc_16 u_isobig (.A(n_iso), .SLEEP(iso_sleep), .X(iso_out));
endmodule
