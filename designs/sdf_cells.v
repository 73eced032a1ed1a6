// One instance of each of the six cells, so that the SDF check meets every Verilog model.
module sdf_cells (
    input  wire clk,
    input  wire d,
    input  wire reset_b,
    input  wire set_b,
    input  wire scd,
    input  wire sce,
    input  wire gate,
    input  wire enable,
    output wire [1:0] plain_q,
    output wire [1:0] double_q,
    output wire       single_q,
    output wire [1:0] scan_q,
    output wire       latch_q,
    output wire       gated_clk
);

    sg13g2_dfrbp_1 plain (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(plain_q[0]),
                          .Q_N(plain_q[1]));
    sg13g2_dfrbp_2 double (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(double_q[0]),
                           .Q_N(double_q[1]));
    sg13g2_dfrbpq_1 single (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(single_q));
    sg13g2_sdfbbp_1 scan (.CLK(clk), .D(d), .SCD(scd), .SCE(sce), .RESET_B(reset_b),
                          .SET_B(set_b), .Q(scan_q[0]), .Q_N(scan_q[1]));
    sg13g2_dlhq_1 latch (.GATE(gate), .D(d), .Q(latch_q));
    sg13g2_slgcp_1 clock_gate (.CLK(clk), .GATE(enable), .SCE(sce), .GCLK(gated_clk));

endmodule
