// Wake-up sequencer of the Furlet potentiostat.
// The first clock after EN rises asserts BIAS_EN. CE_EN follows 8(DELAY+1) clocks later, with DELAY codes
// below 2 taken as 2, and READY follows a fixed 64 clocks after CE_EN. EN or RST_N low clears all three at once.
// CLK is held high at the port while EN is low, and the counter's clock stops once READY is up.
`timescale 1ns / 1ps

module furlet_seq (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic [2:0] DELAY,
    output logic       BIAS_EN,
    output logic       CE_EN,
    output logic       READY
);

    localparam int SETTLE_CLOCKS = 64;

    logic       clear_n;
    logic       enabled;
    logic       clock_held;
    logic       clock_count;
    logic [7:0] count;
    logic [7:0] bias_wait;

    // EN moves only while CLK is high, so the OR gate cannot cut a pulse short on either edge
    sky130_fd_sc_hd__or2b_1 port_gate (
        .X  (clock_held),
        .A  (CLK),
        .B_N(EN)
    );

    sky130_fd_sc_hd__dlclkp_1 count_gate (
        .GCLK(clock_count),
        .GATE(~READY),
        .CLK (clock_held)
    );

    // The counter's clear follows EN down at once but is released at the first falling clock edge with EN
    // high, half a period ahead of the first counting edge.
    always_ff @(negedge clock_held or negedge EN) begin
        if (!EN) enabled <= 1'b0;
        else     enabled <= 1'b1;
    end

    // In simulation enabled is X from power-up until the first wake-up, so RST_N enters the clear itself and a
    // RST_N pulse while EN is low still reaches the flops as an edge.
    assign clear_n = RST_N & enabled;

    assign bias_wait = (DELAY < 3'd2) ? 8'd24 : ({5'd0, DELAY} + 8'd1) << 3;

    always_ff @(posedge clock_count or negedge clear_n) begin
        if (!clear_n) begin
            BIAS_EN <= 1'b0;
            CE_EN   <= 1'b0;
            READY   <= 1'b0;
            count   <= 8'd0;
        end else if (!BIAS_EN) begin
            BIAS_EN <= 1'b1;
        end else begin
            count <= count + 8'd1;
            if (count + 8'd1 == bias_wait) CE_EN <= 1'b1;
            if (count + 8'd1 == bias_wait + 8'(SETTLE_CLOCKS)) READY <= 1'b1;
        end
    end

endmodule
