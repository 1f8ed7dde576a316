// Macro logic with one input and one output vector for the ngspice d_cosim model.
// ngspice may take back a rejected step of a few ps after Icarus has advanced. A 10 ps precision
// absorbs it, where 1 ps gave the shim's time-reversal error in the address bench at slow.
`timescale 1ns / 10ps

module witmin_cosim (
    input  logic [11:0] din,   // {mode, flag[7:0], en, rst_n, clk}
    output logic [10:0] dout   // {pd_max, pd_min, multi, valid, win[2:0], ready, cell_pre, pre, pd}
);

    witmin_ctrl ctrl (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .en      (din[2]),
        .flag    (din[10:3]),
        .mode    (din[11]),
        .pd      (dout[0]),
        .pre     (dout[1]),
        .cell_pre(dout[2]),
        .ready   (dout[3]),
        .win     (dout[6:4]),
        .valid   (dout[7]),
        .multi   (dout[8]),
        .pd_min  (dout[9]),
        .pd_max  (dout[10])
    );

endmodule
