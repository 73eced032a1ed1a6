// Registers of every kind that the Yosys mapping check asks the libraries to hold.
module map_check (
    input  wire       clk,
    input  wire       reset_b,
    input  wire       set_b,
    input  wire       enable,
    input  wire       gate,
    input  wire       bank_enable,
    input  wire [3:0] d,
    output reg  [3:0] reset_q,      // asynchronous active-low reset
    output reg  [3:0] set_reset_q,  // asynchronous set and reset, reset first
    output reg  [3:0] enable_q,     // clock enable, no reset
    output reg  [3:0] plain_q,      // no reset, no enable
    output reg  [3:0] latch_q,      // transparent while gate is high
    output reg  [7:0] bank_q        // clock enable shared by eight bits, for a clock gate
);

    // ASYNCHRONOUS RESET
    always @(posedge clk or negedge reset_b)
        if (!reset_b)
            reset_q <= 4'b0000;
        else
            reset_q <= d;

    // ASYNCHRONOUS SET AND RESET
    always @(posedge clk or negedge reset_b or negedge set_b)
        if (!reset_b)
            set_reset_q <= 4'b0000;
        else if (!set_b)
            set_reset_q <= 4'b1111;
        else
            set_reset_q <= reset_q;

    // CLOCK ENABLE
    always @(posedge clk)
        if (enable)
            enable_q <= set_reset_q;

    // PLAIN REGISTER
    always @(posedge clk)
        plain_q <= enable_q;

    // LATCH
    always @*
        if (gate)
            latch_q = d;

    // CLOCK-ENABLED BANK
    always @(posedge clk)
        if (bank_enable)
            bank_q <= {latch_q, plain_q};

endmodule
