// ============================================================================
// ted_pipe_soft.v    two logic stages around a TED register
// ============================================================================

module ted_pipe_soft (
    input  wire       clk,
    input  wire       clk_d,
    input  wire       rst_n,
    input  wire [7:0] a,
    input  wire [7:0] b,
    output reg  [7:0] y,
    output reg        err
);

    // ------------------------------------------------------------------------
    // Input registers and first logic stage
    // ------------------------------------------------------------------------

    reg  [7:0] a_q;
    reg  [7:0] b_q;

    always @(posedge clk) begin
        a_q <= a;
        b_q <= b;
    end

    wire [7:0]  sum   = a_q + b_q;
    wire [7:0]  mixed = a_q ^ {b_q[3:0], b_q[7:4]};
    wire [15:0] stage = {mixed, sum};

    // ------------------------------------------------------------------------
    // TED register: main flop on clk, shadow flop on clk_d
    // ------------------------------------------------------------------------

    // The XOR bits are one gate deep, so each gets a hold-fix buffer ahead
    // of the shadow flop, whose clock comes late.
    wire [15:0] d;
    wire [15:0] main_q;
    wire [15:0] shadow_q;

    assign d[7:0] = stage[7:0];

    genvar bit_index;
    generate
        for (bit_index = 8; bit_index < 16; bit_index = bit_index + 1) begin : hold_fix
            ted_dly_2 u_dly (.A(stage[bit_index]), .X(d[bit_index]));
        end

        for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1) begin : ted_bit
            sg13g2_dfrbp_1 u_main (
                .D(d[bit_index]), .CLK(clk), .RESET_B(rst_n),
                .Q(main_q[bit_index]), .Q_N()
            );
            sg13g2_dfrbp_1 u_shadow (
                .D(d[bit_index]), .CLK(clk_d), .RESET_B(rst_n),
                .Q(shadow_q[bit_index]), .Q_N()
            );
        end
    endgenerate

    // ------------------------------------------------------------------------
    // Error OR tree
    // ------------------------------------------------------------------------

    wire [15:0] raw_error = main_q ^ shadow_q;
    wire [3:0]  group_error;
    wire        any_error;

    generate
        for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin : or_leaf
            ted_or4err u_or (
                .A(raw_error[4 * bit_index]),     .B(raw_error[4 * bit_index + 1]),
                .C(raw_error[4 * bit_index + 2]), .D(raw_error[4 * bit_index + 3]),
                .X(group_error[bit_index])
            );
        end
    endgenerate

    ted_or4err u_or_root (
        .A(group_error[0]), .B(group_error[1]), .C(group_error[2]), .D(group_error[3]),
        .X(any_error)
    );

    // ------------------------------------------------------------------------
    // Second logic stage and output registers
    // ------------------------------------------------------------------------

    always @(posedge clk) begin
        y   <= main_q[7:0] + main_q[15:8];
        err <= any_error;
    end

endmodule
