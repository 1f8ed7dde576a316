// Wake-up sequencer that holds the bias precharge for ten clock cycles before ready.
module wake_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic mode,     // 1 selects the maximum array
    output logic pd,
    output logic pre,
    output logic cell_pre,
    output logic ready,
    output logic pd_min,
    output logic pd_max
);

    localparam int PRECHARGE_CYCLES = 10;
    localparam int CELL_PRECHARGE_CYCLES = 3;

    logic [1:0] sync;      // en synchroniser, sync[1] is the request
    logic [3:0] count;     // precharge cycles so far
    logic       charged;   // precharge over, clears one cycle after the request drops
    logic       ready_reg;
    logic       cell_pre_reg;
    logic       mode_sync; // first mode synchroniser stage
    logic       pd_min_reg;
    logic       pd_max_reg;

    // SYNCHRONISERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync <= 2'b00;
            mode_sync <= 1'b0;
        end else begin
            sync <= {sync[0], en};
            mode_sync <= mode;
        end
    end

    // PRECHARGE COUNTER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            charged <= 1'b0;
        end else if (!sync[1]) begin
            count <= '0;
            charged <= 1'b0;
        end else if (!charged) begin
            count <= count + 4'd1;
            if (count == PRECHARGE_CYCLES - 1)
                charged <= 1'b1;
        end
    end

    // READY
    // Ready is cleared from sync[0] rather than sync[1] so that it falls on the same edge as pd rises.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            ready_reg <= 1'b0;
        else if (!sync[0])
            ready_reg <= 1'b0;
        else if (sync[1] && !charged && count == PRECHARGE_CYCLES - 1)
            ready_reg <= 1'b1;
    end

    // CELL PRECHARGE
    // cell_pre drives a level shifter, so it comes straight from a flop rather than from a decode of
    // the count. It is set on the edge where the request reaches sync[1], together with pre, and
    // cleared from sync[0] like ready, so that it falls with pre when the request drops.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cell_pre_reg <= 1'b0;
        else if (!sync[0])
            cell_pre_reg <= 1'b0;
        else if (!sync[1])
            cell_pre_reg <= 1'b1;
        else if (count == CELL_PRECHARGE_CYCLES - 1)
            cell_pre_reg <= 1'b0;
    end

    // ARRAY POWER-DOWN
    // These flops are the second mode stage, so the mode sampled on the same edge as en is the one
    // in force. They load it only on the edge where the request reaches sync[1], which holds the
    // mode for the whole wake. They drive level shifters like cell_pre, and they are set from
    // sync[0] so that they rise with pd.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_min_reg <= 1'b1;
            pd_max_reg <= 1'b1;
        end else if (!sync[0]) begin
            pd_min_reg <= 1'b1;
            pd_max_reg <= 1'b1;
        end else if (!sync[1]) begin
            pd_min_reg <= mode_sync;
            pd_max_reg <= ~mode_sync;
        end
    end

    // OUTPUTS
    assign pd = ~sync[1];
    assign pre = sync[1] & ~charged;
    assign cell_pre = cell_pre_reg;
    assign ready = ready_reg;
    assign pd_min = pd_min_reg;
    assign pd_max = pd_max_reg;

endmodule
