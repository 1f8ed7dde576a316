// Macro logic, made of the wake-up sequencer and the winner-address encoder.
module witmin_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       mode,      // 1 selects the maximum array
    input  logic [7:0] flag,
    output logic       pd,
    output logic       pre,
    output logic       cell_pre,
    output logic       ready,
    output logic [2:0] win,
    output logic       valid,
    output logic       multi,
    output logic       pd_min,
    output logic       pd_max
);

    logic min_ready;   // ready in minimum mode

    wake_seq sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .mode    (mode),
        .pd      (pd),
        .pre     (pre),
        .cell_pre(cell_pre),
        .ready   (ready),
        .pd_min  (pd_min),
        .pd_max  (pd_max)
    );

    // The flags come from the minimum array, which sleeps in maximum mode.
    assign min_ready = ready & ~pd_min;

    address_encoder encoder (
        .clk  (clk),
        .rst_n(rst_n),
        .ready(min_ready),
        .flag (flag),
        .win  (win),
        .valid(valid),
        .multi(multi)
    );

endmodule
