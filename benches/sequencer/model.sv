// Cycle-level reference model of the wake-up sequencer, for the self-checking testbench
`timescale 1ns / 1ps

module sequencer_model (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic [2:0] DELAY,
    output logic       BIAS_EN,
    output logic       CE_EN,
    output logic       READY
);

    int edges = 0;

    function automatic int ce_edge(input logic [2:0] code);
        int wait_code;
        wait_code = (code < 2) ? 2 : code;
        return 1 + 8 * (wait_code + 1);
    endfunction

    // rising edges with EN and RST_N both high
    always @(posedge CLK)
        if (EN && RST_N) edges <= edges + 1;

    always @(negedge EN or negedge RST_N)
        edges <= 0;

    always_comb begin
        BIAS_EN = EN && RST_N && edges >= 1;
        CE_EN   = BIAS_EN && edges >= ce_edge(DELAY);
        READY   = CE_EN && edges >= ce_edge(DELAY) + 64;
    end

endmodule
