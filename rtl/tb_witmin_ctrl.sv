// Self-checking testbench for the macro logic.
`timescale 1ns / 1ps

module tb_witmin_ctrl;

    localparam realtime PERIOD = 20.0;            // 50 MHz
    localparam realtime SETTLE = 0.01;            // sample just after an edge
    localparam int PRECHARGE_CYCLES = 10;
    localparam int CELL_PRECHARGE_CYCLES = 3;
    localparam int SYNC_EDGES = 2;                // clock edges from en to pd
    localparam int READY_TO_VALID = 5;            // clock edges from ready to valid, flags settled
    localparam int CHANGE_FALL_EDGE = 3;          // clock edges from a flag change to valid low
    localparam int CHANGE_RISE_EDGE = 5;          // and to valid high with the new address
    localparam int GLITCH_RISE_EDGE = 6;          // and back after a flag glitch of one edge
    localparam logic [7:0] FLAGS = 8'h20;         // channel 5 alone, for the sequencer cases

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b0;
    logic mode = 1'b0;
    logic [7:0] flag = FLAGS;
    logic pd, pre, cell_pre, ready;
    logic [2:0] win;
    logic valid, multi;
    logic pd_min, pd_max;
    bit expected_mode = 1'b0;                     // mode in force at the present or next wake

    int failures = 0;
    int unknown_outputs = 0;
    bit reset_seen = 1'b0;

    int pd_rises, pd_falls, pre_rises, pre_falls, ready_rises, ready_falls;
    int cell_pre_rises, cell_pre_falls, valid_rises, valid_falls;
    realtime pd_rise_time, pd_fall_time, pre_rise_time, pre_fall_time;
    realtime ready_rise_time, ready_fall_time, cell_pre_rise_time, cell_pre_fall_time;
    realtime valid_rise_time, valid_fall_time;
    int edges;                                    // rising clock edges since the last stimulus
    int pd_rise_edge, pd_fall_edge, pre_rise_edge, pre_fall_edge;
    int ready_rise_edge, ready_fall_edge, cell_pre_rise_edge, cell_pre_fall_edge;
    int valid_rise_edge, valid_fall_edge;
    int pd_min_rises, pd_min_falls, pd_max_rises, pd_max_falls;
    realtime pd_min_rise_time, pd_min_fall_time, pd_max_rise_time, pd_max_fall_time;
    int pd_min_rise_edge, pd_min_fall_edge, pd_max_rise_edge, pd_max_fall_edge;
    realtime pd_change_time = -1.0;               // last change of pd, never cleared
    int pre_cycles;                               // clock edges sampled with pre high
    int cell_pre_cycles;                          // clock edges sampled with cell_pre high
    logic [7:0] flag_sampled;                     // flag at the last rising clock edge
    int flag_edges = 0;                           // rising clock edges in a row that sampled it

    witmin_ctrl dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .mode    (mode),
        .flag    (flag),
        .pd      (pd),
        .pre     (pre),
        .cell_pre(cell_pre),
        .ready   (ready),
        .win     (win),
        .valid   (valid),
        .multi   (multi),
        .pd_min  (pd_min),
        .pd_max  (pd_max)
    );

    always #(PERIOD / 2) clk = ~clk;

    // EDGE RECORDS
    // The flops update in the NBA region, so every output change below sees edges already counted.
    always @(posedge clk) begin
        edges++;
        flag_edges = (flag === flag_sampled) ? flag_edges + 1 : 1;
        flag_sampled = flag;
        if (pre === 1'b1)
            pre_cycles++;
        if (cell_pre === 1'b1)
            cell_pre_cycles++;
    end

    always @(pd)
        if (pd === 1'b1) begin
            pd_rises++;
            pd_rise_time = $realtime;
            pd_rise_edge = edges;
        end else if (pd === 1'b0) begin
            pd_falls++;
            pd_fall_time = $realtime;
            pd_fall_edge = edges;
        end

    always @(pre)
        if (pre === 1'b1) begin
            pre_rises++;
            pre_rise_time = $realtime;
            pre_rise_edge = edges;
        end else if (pre === 1'b0) begin
            pre_falls++;
            pre_fall_time = $realtime;
            pre_fall_edge = edges;
        end

    always @(cell_pre)
        if (cell_pre === 1'b1) begin
            cell_pre_rises++;
            cell_pre_rise_time = $realtime;
            cell_pre_rise_edge = edges;
        end else if (cell_pre === 1'b0) begin
            cell_pre_falls++;
            cell_pre_fall_time = $realtime;
            cell_pre_fall_edge = edges;
        end

    always @(ready)
        if (ready === 1'b1) begin
            ready_rises++;
            ready_rise_time = $realtime;
            ready_rise_edge = edges;
        end else if (ready === 1'b0) begin
            ready_falls++;
            ready_fall_time = $realtime;
            ready_fall_edge = edges;
        end

    always @(pd_min)
        if (pd_min === 1'b1) begin
            pd_min_rises++;
            pd_min_rise_time = $realtime;
            pd_min_rise_edge = edges;
        end else if (pd_min === 1'b0) begin
            pd_min_falls++;
            pd_min_fall_time = $realtime;
            pd_min_fall_edge = edges;
        end

    always @(pd_max)
        if (pd_max === 1'b1) begin
            pd_max_rises++;
            pd_max_rise_time = $realtime;
            pd_max_rise_edge = edges;
        end else if (pd_max === 1'b0) begin
            pd_max_falls++;
            pd_max_fall_time = $realtime;
            pd_max_fall_edge = edges;
        end

    always @(valid)
        if (valid === 1'b1) begin
            valid_rises++;
            valid_rise_time = $realtime;
            valid_rise_edge = edges;
        end else if (valid === 1'b0) begin
            valid_falls++;
            valid_fall_time = $realtime;
            valid_fall_edge = edges;
        end

    // UNKNOWN OUTPUTS
    // Icarus 13 gives $isunknown of a concatenation as 1 for known bits, so the reduction XOR is used.
    function automatic bit outputs_unknown();
        return (^{pd, pre, cell_pre, ready, win, valid, multi, pd_min, pd_max}) === 1'bx;
    endfunction

    always @(pd, pre, cell_pre, ready, win, valid, multi, pd_min, pd_max, negedge clk)
        if (reset_seen && outputs_unknown()) begin
            unknown_outputs++;
            $display({"UNKNOWN %0.3f ns: pd=%b pre=%b cell_pre=%b ready=%b win=%b valid=%b multi=%b",
                      " pd_min=%b pd_max=%b"},
                     $realtime, pd, pre, cell_pre, ready, win, valid, multi, pd_min, pd_max);
        end

    // EXCLUSIVE STATES
    always @(negedge clk)
        if (reset_seen && ({pd, pre, cell_pre, ready} !== 4'b1000)
            && ({pd, pre, cell_pre, ready} !== 4'b0110) && ({pd, pre, cell_pre, ready} !== 4'b0100)
            && ({pd, pre, cell_pre, ready} !== 4'b0001)) begin
            failures++;
            $display("FAIL %0.3f ns: pd=%b pre=%b cell_pre=%b ready=%b is no state", $realtime, pd, pre,
                     cell_pre, ready);
        end

    // ENCODER STATES
    // Once three edges in a row have sampled the same flags, any earlier address has left valid,
    // so from then on valid may only show their own.
    function automatic logic [2:0] expected_win(input logic [7:0] flags);
        expected_win = 3'd0;
        for (int channel = 7; channel >= 0; channel--)
            if (flags[channel])
                expected_win = 3'(channel);
    endfunction

    function automatic bit expected_multi(input logic [7:0] flags);
        return $countones(flags) != 1;
    endfunction

    always @(negedge clk)
        if (reset_seen) begin
            if (valid === 1'b1 && ready !== 1'b1) begin
                failures++;
                $display("FAIL %0.3f ns: valid without ready", $realtime);
            end
            if (valid !== 1'b1 && (win !== 3'd0 || multi !== 1'b0)) begin
                failures++;
                $display("FAIL %0.3f ns: win=%b multi=%b while valid=%b", $realtime, win, multi, valid);
            end
            if (valid === 1'b1 && flag_edges >= CHANGE_FALL_EDGE
                && (win !== expected_win(flag_sampled) || multi !== expected_multi(flag_sampled))) begin
                failures++;
                $display("FAIL %0.3f ns: win=%b multi=%b for flag=%b", $realtime, win, multi, flag_sampled);
            end
        end

    // ARRAY POWER-DOWN
    // Both arrays sleep while pd is high and exactly one is awake while it is low. pd_min and pd_max
    // may only move in a time step where pd moves, and are judged once that step has settled.
    always @(pd)
        pd_change_time = $realtime;

    always @(pd, pd_min, pd_max)
        if (reset_seen) begin : array_power_down
            realtime changed;
            changed = $realtime;
            #(SETTLE / 2);
            if (!near(pd_change_time, changed)) begin
                failures++;
                $display("FAIL %0.3f ns: pd_min=%b pd_max=%b moved without pd", changed, pd_min, pd_max);
            end
            if (!((pd === 1'b1 && {pd_min, pd_max} === 2'b11)
                  || (pd === 1'b0 && ({pd_min, pd_max} === 2'b01 || {pd_min, pd_max} === 2'b10)))) begin
                failures++;
                $display("FAIL %0.3f ns: pd_min=%b pd_max=%b with pd=%b", $realtime, pd_min, pd_max, pd);
            end
        end

    // ENCODER IN MAXIMUM MODE
    // The flags belong to the minimum array, so no address may show while it sleeps.
    always @(negedge clk)
        if (reset_seen && pd_min === 1'b1 && (valid !== 1'b0 || win !== 3'd0 || multi !== 1'b0)) begin
            failures++;
            $display("FAIL %0.3f ns: valid=%b win=%b multi=%b with pd_min high", $realtime, valid, win, multi);
        end

    // CELL PRECHARGE INSIDE PRECHARGE
    // pre and cell_pre change in the same time step, in either order, so the pair is judged once the
    // step has settled, SETTLE / 2 after the first change.
    always @(pre, cell_pre)
        if (reset_seen) begin
            #(SETTLE / 2);
            if (cell_pre !== 1'b0 && pre !== 1'b1) begin
                failures++;
                $display("FAIL %0.3f ns: cell_pre=%b while pre=%b", $realtime, cell_pre, pre);
            end
        end

    // HELPERS
    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %0.3f ns: %s", $realtime, message);
        end
    endtask

    task automatic clear_records();
        pd_rises = 0;
        pd_falls = 0;
        pre_rises = 0;
        pre_falls = 0;
        ready_rises = 0;
        ready_falls = 0;
        cell_pre_rises = 0;
        cell_pre_falls = 0;
        pd_rise_time = -1.0;
        pd_fall_time = -1.0;
        pre_rise_time = -1.0;
        pre_fall_time = -1.0;
        ready_rise_time = -1.0;
        ready_fall_time = -1.0;
        cell_pre_rise_time = -1.0;
        cell_pre_fall_time = -1.0;
        valid_rises = 0;
        valid_falls = 0;
        valid_rise_time = -1.0;
        valid_fall_time = -1.0;
        edges = 0;
        pd_rise_edge = -1;
        pd_fall_edge = -1;
        pre_rise_edge = -1;
        pre_fall_edge = -1;
        ready_rise_edge = -1;
        ready_fall_edge = -1;
        cell_pre_rise_edge = -1;
        cell_pre_fall_edge = -1;
        valid_rise_edge = -1;
        valid_fall_edge = -1;
        pd_min_rises = 0;
        pd_min_falls = 0;
        pd_max_rises = 0;
        pd_max_falls = 0;
        pd_min_rise_time = -1.0;
        pd_min_fall_time = -1.0;
        pd_max_rise_time = -1.0;
        pd_max_fall_time = -1.0;
        pd_min_rise_edge = -1;
        pd_min_fall_edge = -1;
        pd_max_rise_edge = -1;
        pd_max_fall_edge = -1;
        pre_cycles = 0;
        cell_pre_cycles = 0;
    endtask

    function automatic bit near(input realtime a, input realtime b);
        return (a - b < 0.001) && (b - a < 0.001);
    endfunction

    task automatic check_asleep(input string label);
        check(pd === 1'b1, {label, ": pd high"});
        check(pre === 1'b0, {label, ": pre low"});
        check(cell_pre === 1'b0, {label, ": cell_pre low"});
        check(ready === 1'b0, {label, ": ready low"});
        check(valid === 1'b0 && win === 3'd0 && multi === 1'b0, {label, ": valid, win and multi low"});
        check(pd_min === 1'b1 && pd_max === 1'b1, {label, ": pd_min and pd_max high"});
    endtask

    // Called after pd has fallen once since clear_records: the array of the mode in force woke on
    // the edge where pd fell and stays awake, and the other array never moved.
    task automatic check_selection(input string label);
        if (expected_mode) begin
            check(pd_max === 1'b0 && pd_max_falls == 1 && pd_max_rises == 0 && pd_max_fall_edge == pd_fall_edge
                  && near(pd_max_fall_time, pd_fall_time), {label, ": pd_max falls with pd"});
            check(pd_min === 1'b1 && pd_min_falls == 0 && pd_min_rises == 0, {label, ": pd_min stays high"});
        end else begin
            check(pd_min === 1'b0 && pd_min_falls == 1 && pd_min_rises == 0 && pd_min_fall_edge == pd_fall_edge
                  && near(pd_min_fall_time, pd_fall_time), {label, ": pd_min falls with pd"});
            check(pd_max === 1'b1 && pd_max_falls == 0 && pd_max_rises == 0, {label, ": pd_max stays high"});
        end
    endtask

    // Waits for the falling clock edge after the given rising edge, counted from clear_records.
    task automatic wait_edges(input int count);
        while (edges < count)
            @(negedge clk);
    endtask

    // Called once a precharge that no drop cut short is over: cell_pre rose with the last rise of pre
    // and was high for exactly three cycles.
    task automatic check_cell_precharge(input string label);
        check(cell_pre === 1'b0 && cell_pre_rises == 1 && cell_pre_falls == 1,
              {label, ": cell_pre rises and falls once"});
        check(near(cell_pre_rise_time, pre_rise_time) && cell_pre_rise_edge == pre_rise_edge,
              {label, ": cell_pre rises with pre"});
        check(cell_pre_fall_edge == pre_rise_edge + CELL_PRECHARGE_CYCLES
              && near(cell_pre_fall_time - cell_pre_rise_time, CELL_PRECHARGE_CYCLES * PERIOD),
              {label, ": cell_pre high for three cycles"});
        check(cell_pre_cycles == CELL_PRECHARGE_CYCLES, {label, ": three clock edges with cell_pre high"});
    endtask

    // Called just after clear_records, at the moment the request starts (en rise or reset
    // release with en high). The stimulus must sit between clock edges.
    task automatic expect_wake(input string label);
        realtime start;
        start = $realtime;

        #(SYNC_EDGES * PERIOD + SETTLE);
        check(pd === 1'b0 && pd_falls == 1, {label, ": pd falls"});
        check(pd_fall_edge == SYNC_EDGES, {label, ": pd falls on the second clock edge"});
        check(pd_fall_time > start && pd_fall_time - start <= SYNC_EDGES * PERIOD,
              {label, ": pd falls within two cycles"});
        check(pre === 1'b1 && pre_rises == 1 && near(pre_rise_time, pd_fall_time),
              {label, ": pre rises with pd fall"});
        check(ready === 1'b0 && ready_rises == 0, {label, ": ready low in precharge"});
        check(valid === 1'b0 && valid_rises == 0, {label, ": valid low in precharge"});
        check(cell_pre === 1'b1 && cell_pre_rises == 1 && near(cell_pre_rise_time, pre_rise_time),
              {label, ": cell_pre rises with pre"});
        check_selection(label);

        #(CELL_PRECHARGE_CYCLES * PERIOD);
        check(cell_pre === 1'b0 && cell_pre_falls == 1 && pre === 1'b1 && pre_falls == 0,
              {label, ": cell_pre falls while pre holds"});

        #((PRECHARGE_CYCLES - CELL_PRECHARGE_CYCLES) * PERIOD);
        check(pre === 1'b0 && pre_falls == 1, {label, ": pre falls once"});
        check(pre_fall_edge == SYNC_EDGES + PRECHARGE_CYCLES, {label, ": pre falls on the twelfth edge"});
        check(near(pre_fall_time - pre_rise_time, PRECHARGE_CYCLES * PERIOD),
              {label, ": pre high for ten cycles"});
        check(pre_cycles == PRECHARGE_CYCLES, {label, ": ten clock edges with pre high"});
        check(ready === 1'b1 && ready_rises == 1 && near(ready_rise_time, pre_fall_time)
              && ready_rise_edge == pre_fall_edge, {label, ": ready rises as pre falls"});
        check(pd === 1'b0 && pd_rises == 0, {label, ": pd stays low"});
        check(valid === 1'b0 && valid_rises == 0, {label, ": valid still low as ready rises"});
        check_cell_precharge(label);

        #((READY_TO_VALID - 1) * PERIOD);
        check(pd === 1'b0 && pre === 1'b0 && ready === 1'b1 && pre_rises == 1 && ready_falls == 0,
              {label, ": ready holds"});
        check(cell_pre === 1'b0 && cell_pre_rises == 1, {label, ": cell_pre stays low"});
        check(valid === 1'b0 && valid_rises == 0, {label, ": valid low on the fourth edge after ready"});

        #(PERIOD);
        if (expected_mode) begin
            #(3 * PERIOD);
            check(valid === 1'b0 && valid_rises == 0 && win === 3'd0 && multi === 1'b0,
                  {label, ": valid, win and multi low in maximum mode"});
            check(ready === 1'b1 && ready_falls == 0, {label, ": ready holds"});
        end else begin
            check(valid === 1'b1 && valid_rises == 1 && valid_falls == 0
                  && valid_rise_edge == ready_rise_edge + READY_TO_VALID
                  && near(valid_rise_time - ready_rise_time, READY_TO_VALID * PERIOD),
                  {label, ": valid rises on the fifth edge after ready"});
            check(win === expected_win(flag) && multi === expected_multi(flag), {label, ": address"});
            check(ready === 1'b1 && ready_falls == 0, {label, ": ready holds with valid"});
        end
        check_selection(label);
    endtask

    // Called just after clear_records, at the moment en falls.
    task automatic expect_drop(input string label, input bit from_ready);
        realtime start;
        start = $realtime;

        #(SYNC_EDGES * PERIOD + SETTLE);
        check_asleep(label);
        check(pd_rises == 1 && pd_rise_edge == SYNC_EDGES && pd_rise_time > start
              && pd_rise_time - start <= SYNC_EDGES * PERIOD,
              {label, ": pd rises on the second clock edge"});
        if (from_ready)
            check(ready_falls == 1 && near(ready_fall_time, pd_rise_time) && pre_rises == 0,
                  {label, ": ready clears with pd"});
        else
            check(pre_falls == 1 && near(pre_fall_time, pd_rise_time) && ready_rises == 0,
                  {label, ": pre clears with pd"});
        check(cell_pre_rises == 0 && cell_pre_falls <= 1
              && (cell_pre_falls == 0 || cell_pre_fall_edge <= pd_rise_edge),
              {label, ": cell_pre clears no later than pd"});
        if (from_ready && !expected_mode)
            check(valid_falls == 1 && near(valid_fall_time, ready_fall_time)
                  && valid_fall_edge == ready_fall_edge, {label, ": valid clears with ready"});
        else
            check(valid_rises == 0 && valid_falls == 0, {label, ": no valid"});
        if (expected_mode)
            check(pd_max_rises == 1 && pd_max_rise_edge == pd_rise_edge && near(pd_max_rise_time, pd_rise_time)
                  && pd_min_rises == 0 && pd_min_falls == 0 && pd_max_falls == 0,
                  {label, ": pd_max rises with pd"});
        else
            check(pd_min_rises == 1 && pd_min_rise_edge == pd_rise_edge && near(pd_min_rise_time, pd_rise_time)
                  && pd_max_rises == 0 && pd_max_falls == 0 && pd_min_falls == 0,
                  {label, ": pd_min rises with pd"});

        #(3 * PERIOD);
        check_asleep(label);
        check(pd_falls == 0 && pre_rises == 0 && ready_rises == 0 && cell_pre_rises == 0
              && valid_rises == 0 && pd_min_falls == 0 && pd_max_falls == 0, {label, ": stays asleep"});
    endtask

    // Called just after clear_records, at the moment the flags change while valid is high. The
    // synchroniser takes two edges and valid falls on the next. It comes back two edges later, once
    // three synchronised samples agree.
    task automatic expect_address(input string label, input logic [2:0] address, input bit several);
        wait_edges(CHANGE_FALL_EDGE - 1);
        check(valid === 1'b1 && valid_falls == 0,
              {label, ": valid holds while the flags are synchronised"});
        wait_edges(CHANGE_FALL_EDGE);
        check(valid === 1'b0 && valid_falls == 1 && valid_fall_edge == CHANGE_FALL_EDGE,
              {label, ": valid falls on the third edge"});
        wait_edges(CHANGE_RISE_EDGE - 1);
        check(valid === 1'b0 && valid_rises == 0, {label, ": valid low on the fourth edge"});
        wait_edges(CHANGE_RISE_EDGE);
        check(valid === 1'b1 && valid_rises == 1 && valid_rise_edge == CHANGE_RISE_EDGE,
              {label, ": valid rises on the fifth edge"});
        check(win === address && multi === several, {label, ": new address"});
        wait_edges(CHANGE_RISE_EDGE + 3);
        check(valid === 1'b1 && valid_rises == 1 && valid_falls == 1 && win === address
              && multi === several, {label, ": address holds"});
        check(ready === 1'b1 && pd === 1'b0 && pre === 1'b0 && cell_pre === 1'b0,
              {label, ": sequencer stays ready"});
    endtask

    // Called after the edge on which ready rose, once the sequencer checks are done.
    task automatic expect_valid_after_ready(input string label);
        wait_edges(ready_rise_edge + READY_TO_VALID);
        check(valid === 1'b1 && valid_rises == 1 && valid_rise_edge == ready_rise_edge + READY_TO_VALID,
              {label, ": valid on the fifth edge after ready"});
        check(win === expected_win(flag) && multi === expected_multi(flag), {label, ": address"});
    endtask

    // Drops the request and wakes again with all eight flags high, as the bias precharge leaves
    // them. Returns on the falling clock edge after the edge on which ready rises.
    task automatic wake_with_flags_high(input string label);
        lower_en(2.0);
        expect_drop({label, ": drop"}, 1'b1);
        flag = 8'hff;
        raise_en(8.0);
        wait_edges(SYNC_EDGES + PRECHARGE_CYCLES);
        check(ready === 1'b1 && ready_rise_edge == SYNC_EDGES + PRECHARGE_CYCLES, {label, ": ready on time"});
    endtask

    // Called on the falling clock edge after the edge on which ready rose. Valid must stay low
    // until the given edge after ready and from then on show the winner alone.
    task automatic expect_winner_only(input string label, input logic [2:0] address, input int rise_edge);
        int ready_edge;
        ready_edge = ready_rise_edge;
        check(valid === 1'b0, {label, ": valid low as ready rises"});
        while (edges < ready_edge + rise_edge + 3) begin
            @(negedge clk);
            if (edges < ready_edge + rise_edge)
                check(valid === 1'b0 && multi === 1'b0, {label, ": valid low while the flags settle"});
            else
                check(valid === 1'b1 && win === address && multi === 1'b0,
                      {label, ": valid with the winner alone"});
        end
        check(valid_rises == 1 && valid_falls == 0 && valid_rise_edge == ready_edge + rise_edge,
              {label, ": valid rises once, on its edge"});
    endtask

    task automatic change_flags(input logic [7:0] flags, input realtime offset);
        @(posedge clk);
        #(offset);
        clear_records();
        flag = flags;
    endtask

    task automatic raise_en(input realtime offset);
        @(posedge clk);
        #(offset);
        clear_records();
        en = 1'b1;
    endtask

    task automatic lower_en(input realtime offset);
        @(posedge clk);
        #(offset);
        clear_records();
        en = 1'b0;
    endtask

    // Reset is asserted between clock edges and checked before the next edge, so a
    // synchronous reset fails here.
    task automatic pulse_reset(input string label, input realtime offset);
        @(posedge clk);
        #(offset);
        clear_records();
        rst_n = 1'b0;
        #0.1;
        check_asleep(label);
        check(edges == 0, {label, ": checked before a clock edge"});
        #(3 * PERIOD);
        check_asleep({label, ", held"});
        check(pd_falls == 0 && pre_rises == 0 && ready_rises == 0 && cell_pre_rises == 0
              && pd_min_falls == 0 && pd_max_falls == 0, {label, ": no output moves in reset"});
        @(posedge clk);
        #(PERIOD / 2 - 2.0);
        clear_records();
        rst_n = 1'b1;
    endtask

    // SEQUENCE
    initial begin
        realtime start;
        clear_records();

        // RESET
        #3 rst_n = 1'b0;
        #0.5;
        reset_seen = 1'b1;
        check_asleep("reset");
        if (outputs_unknown())
            unknown_outputs++;
        repeat (3) @(posedge clk);
        #7 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #SETTLE;
        check_asleep("after reset");

        // WAKE AT SEVERAL PHASES
        raise_en(0.5);
        expect_wake("wake early phase");
        lower_en(0.5);
        expect_drop("drop from ready", 1'b1);

        raise_en(10.0);
        expect_wake("second wake mid phase");
        lower_en(19.5);
        expect_drop("drop late phase", 1'b1);

        raise_en(19.5);
        expect_wake("third wake late phase");
        lower_en(10.0);
        expect_drop("drop mid phase", 1'b1);

        // DROP DURING PRECHARGE
        raise_en(5.0);
        #(6 * PERIOD);
        check(pre === 1'b1 && pd === 1'b0, "mid precharge: pre high");
        @(posedge clk);
        #3;
        clear_records();
        en = 1'b0;
        expect_drop("drop in precharge", 1'b0);

        // A drop in the first cycle of precharge, then a new request: the count starts from zero.
        raise_en(5.0);
        @(posedge clk);
        @(posedge clk);
        #3;
        check(pre === 1'b1 && pre_rises == 1 && pre_cycles == 0, "first precharge cycle: pre high");
        check(cell_pre === 1'b1 && cell_pre_rises == 1, "first precharge cycle: cell_pre high");
        clear_records();
        en = 1'b0;
        expect_drop("drop in the first precharge cycle", 1'b0);
        check(cell_pre_falls == 1 && near(cell_pre_fall_time, pd_rise_time)
              && cell_pre_cycles == pre_cycles,
              "drop in the first precharge cycle: cell_pre clears with pd");
        raise_en(11.0);
        expect_wake("wake after a drop in precharge");
        lower_en(11.0);
        expect_drop("drop after a wake after a drop in precharge", 1'b1);

        // This drop reaches pd on the edge that ends precharge, so ready must stay low.
        raise_en(5.0);
        #(SYNC_EDGES * PERIOD + (PRECHARGE_CYCLES - 2) * PERIOD);
        check(pre === 1'b1 && ready === 1'b0, "late in precharge: pre high");
        clear_records();
        en = 1'b0;
        expect_drop("drop as precharge ends", 1'b0);

        // SHORT PULSES
        @(posedge clk);
        #4;
        clear_records();
        en = 1'b1;
        #8 en = 1'b0;
        #(4 * PERIOD);
        check_asleep("pulse between edges");
        check(pd_falls == 0 && pre_rises == 0 && ready_rises == 0 && cell_pre_rises == 0,
              "pulse between edges: no effect");

        @(negedge clk);
        #6;
        clear_records();
        en = 1'b1;
        #8 en = 1'b0;
        #(5 * PERIOD);
        check_asleep("pulse across an edge");
        check(pre_cycles <= 1 && pd_falls <= 1 && ready_rises == 0,
              "pulse across an edge: at most one cycle of pre, no ready");
        check(cell_pre_rises == pre_rises && cell_pre_falls == pre_falls && cell_pre_cycles == pre_cycles
              && (pre_rises == 0 || (near(cell_pre_rise_time, pre_rise_time)
                                     && near(cell_pre_fall_time, pre_fall_time))),
              "pulse across an edge: cell_pre follows pre");

        raise_en(3.0);
        expect_wake("wake before short drops");
        @(posedge clk);
        #4;
        clear_records();
        en = 1'b0;
        #8 en = 1'b1;
        #(4 * PERIOD);
        check(pd === 1'b0 && ready === 1'b1 && pd_rises == 0 && ready_falls == 0,
              "low pulse between edges: no effect");
        check(valid === 1'b1 && valid_falls == 0, "low pulse between edges: valid holds");
        check(cell_pre === 1'b0 && cell_pre_rises == 0, "low pulse between edges: cell_pre stays low");

        @(negedge clk);
        #6;
        clear_records();
        en = 1'b0;
        #8 en = 1'b1;
        #(2 * PERIOD + SETTLE);
        check(pd_rises == 1 && ready_falls == 1 && pd === 1'b0 && pre === 1'b1,
              "low pulse across an edge: one cycle of power-down");
        check(valid === 1'b0 && valid_falls == 1 && near(valid_fall_time, ready_fall_time),
              "low pulse across an edge: valid clears with ready");
        check(cell_pre === 1'b1 && cell_pre_rises == 1 && near(cell_pre_rise_time, pre_rise_time),
              "low pulse across an edge: cell_pre rises with pre");
        #(PRECHARGE_CYCLES * PERIOD);
        check(pre === 1'b0 && ready === 1'b1 && ready_rises == 1,
              "low pulse across an edge: ready again");
        check(pre_cycles == PRECHARGE_CYCLES && near(pre_fall_time - pre_rise_time, PRECHARGE_CYCLES * PERIOD),
              "low pulse across an edge: full precharge again");
        check_cell_precharge("low pulse across an edge");
        expect_valid_after_ready("low pulse across an edge");

        // LOW PULSES IN PRECHARGE
        // en falls and rises again within one clock while pre is high. If no edge samples the
        // low, nothing moves and precharge ends on time; if one does, the request is dropped for
        // one cycle (pd high, pre low, no ready) and the new request gets a full ten cycles.
        lower_en(2.0);
        expect_drop("drop before low pulses in precharge", 1'b1);

        raise_en(6.0);
        start = $realtime;
        #(SYNC_EDGES * PERIOD + 3 * PERIOD);
        check(pre === 1'b1 && pd === 1'b0, "before low pulse between edges in precharge: pre high");
        @(posedge clk);
        #4 en = 1'b0;
        #8 en = 1'b1;
        #(start + (SYNC_EDGES + PRECHARGE_CYCLES) * PERIOD + SETTLE - $realtime);
        check(pd === 1'b0 && pd_rises == 0 && pd_falls == 1,
              "low pulse between edges in precharge: pd stays low");
        check(pre === 1'b0 && pre_rises == 1 && pre_falls == 1
              && pre_fall_edge == SYNC_EDGES + PRECHARGE_CYCLES && pre_cycles == PRECHARGE_CYCLES,
              "low pulse between edges in precharge: precharge ends on the twelfth edge");
        check(ready === 1'b1 && ready_rises == 1 && near(ready_rise_time, pre_fall_time),
              "low pulse between edges in precharge: ready on time");
        check_cell_precharge("low pulse between edges in precharge");
        expect_valid_after_ready("low pulse between edges in precharge");

        lower_en(2.0);
        expect_drop("drop before low pulse across an edge in precharge", 1'b1);
        raise_en(6.0);
        #(SYNC_EDGES * PERIOD + 4 * PERIOD);
        check(pre === 1'b1 && pd === 1'b0, "before low pulse across an edge in precharge: pre high");
        @(negedge clk);
        #6;
        clear_records();
        start = $realtime;
        en = 1'b0;
        #8 en = 1'b1;
        #(start + SYNC_EDGES * PERIOD + SETTLE - $realtime);
        check_asleep("low pulse across an edge in precharge");
        check(pd_rises == 1 && pd_rise_edge == SYNC_EDGES && pre_falls == 1
              && near(pre_fall_time, pd_rise_time) && ready_rises == 0,
              "low pulse across an edge in precharge: pd rises and pre clears on the second edge");
        #(PERIOD);
        check(pd === 1'b0 && pre === 1'b1 && pd_falls == 1 && pd_fall_edge == SYNC_EDGES + 1
              && pre_rises == 1 && near(pre_rise_time, pd_fall_time),
              "low pulse across an edge in precharge: one cycle of power-down, precharge again");
        check(cell_pre === 1'b1 && cell_pre_rises == 1 && near(cell_pre_rise_time, pre_rise_time),
              "low pulse across an edge in precharge: cell_pre rises with pre");
        #(PRECHARGE_CYCLES * PERIOD);
        check(pre === 1'b0 && pre_falls == 2 && pre_fall_edge == SYNC_EDGES + 1 + PRECHARGE_CYCLES
              && near(pre_fall_time - pre_rise_time, PRECHARGE_CYCLES * PERIOD),
              "low pulse across an edge in precharge: full ten cycles of precharge again");
        check(ready === 1'b1 && ready_rises == 1 && near(ready_rise_time, pre_fall_time)
              && ready_falls == 0, "low pulse across an edge in precharge: ready as pre falls");
        check(pd === 1'b0 && pd_rises == 1, "low pulse across an edge in precharge: pd stays low");
        check_cell_precharge("low pulse across an edge in precharge");
        #(3 * PERIOD);
        check(pd === 1'b0 && pre === 1'b0 && ready === 1'b1 && ready_falls == 0,
              "low pulse across an edge in precharge: ready holds");
        expect_valid_after_ready("low pulse across an edge in precharge");

        // LOW PULSE IN CELL PRECHARGE
        // The low is sampled while cell_pre is high: cell_pre must clear with pre and come back for
        // three full cycles with the new request.
        lower_en(2.0);
        expect_drop("drop before low pulse in cell precharge", 1'b1);
        raise_en(6.0);
        #(SYNC_EDGES * PERIOD);
        check(cell_pre === 1'b1 && pre === 1'b1, "before low pulse in cell precharge: cell_pre high");
        @(negedge clk);
        #6;
        clear_records();
        start = $realtime;
        en = 1'b0;
        #8 en = 1'b1;
        #(start + SYNC_EDGES * PERIOD + SETTLE - $realtime);
        check_asleep("low pulse in cell precharge");
        check(cell_pre_falls == 1 && cell_pre_fall_edge == SYNC_EDGES
              && near(cell_pre_fall_time, pd_rise_time) && near(cell_pre_fall_time, pre_fall_time),
              "low pulse in cell precharge: cell_pre clears with pre and pd");
        #(PERIOD);
        check(cell_pre === 1'b1 && cell_pre_rises == 1 && near(cell_pre_rise_time, pre_rise_time)
              && cell_pre_rise_edge == SYNC_EDGES + 1,
              "low pulse in cell precharge: cell_pre rises with pre again");
        #(PRECHARGE_CYCLES * PERIOD);
        check(cell_pre === 1'b0 && cell_pre_falls == 2
              && cell_pre_fall_edge == SYNC_EDGES + 1 + CELL_PRECHARGE_CYCLES
              && near(cell_pre_fall_time - cell_pre_rise_time, CELL_PRECHARGE_CYCLES * PERIOD),
              "low pulse in cell precharge: three cycles of cell_pre again");
        check(pre === 1'b0 && pre_fall_edge == SYNC_EDGES + 1 + PRECHARGE_CYCLES
              && near(pre_fall_time - pre_rise_time, PRECHARGE_CYCLES * PERIOD)
              && ready === 1'b1 && ready_rises == 1,
              "low pulse in cell precharge: full precharge again, then ready");
        #(3 * PERIOD);
        check(pd === 1'b0 && pre === 1'b0 && cell_pre === 1'b0 && ready === 1'b1,
              "low pulse in cell precharge: ready holds");

        // RESET WHILE READY
        pulse_reset("reset while ready", 7.0);
        expect_wake("wake after reset while ready");

        // RESET IN PRECHARGE
        lower_en(2.0);
        expect_drop("drop before reset in precharge", 1'b1);
        raise_en(12.0);
        #(SYNC_EDGES * PERIOD + 4 * PERIOD);
        check(pre === 1'b1 && pd === 1'b0, "before reset in precharge: pre high");
        pulse_reset("reset in precharge", 13.0);
        expect_wake("wake after reset in precharge");

        // RESET IN CELL PRECHARGE
        lower_en(2.0);
        expect_drop("drop before reset in cell precharge", 1'b1);
        raise_en(12.0);
        #(SYNC_EDGES * PERIOD + PERIOD);
        check(cell_pre === 1'b1 && pre === 1'b1, "before reset in cell precharge: cell_pre high");
        pulse_reset("reset in cell precharge", 13.0);
        expect_wake("wake after reset in cell precharge");

        // RESET WHILE ASLEEP
        lower_en(2.0);
        expect_drop("drop before reset while asleep", 1'b1);
        pulse_reset("reset while asleep", 5.0);
        #(4 * PERIOD);
        check_asleep("after reset while asleep");
        check(pd_falls == 0 && pre_rises == 0 && ready_rises == 0 && cell_pre_rises == 0,
              "after reset while asleep: no wake");

        // FLAGS BEFORE READY
        // The last change is first sampled on the edge where ready rises. Valid still comes on
        // the fifth edge, because only later samples are compared.
        #(2 * PERIOD);
        flag = 8'h81;
        #(3 * PERIOD);
        check(valid === 1'b0 && valid_rises == 0, "flags while asleep: no valid");
        raise_en(8.0);
        wait_edges(SYNC_EDGES + 2);
        #2 flag = 8'h06;
        wait_edges(SYNC_EDGES + PRECHARGE_CYCLES - 1);
        check(pre === 1'b1 && valid === 1'b0 && valid_rises == 0, "flags in precharge: no valid");
        #2 flag = 8'h40;
        wait_edges(SYNC_EDGES + PRECHARGE_CYCLES);
        check(ready === 1'b1 && ready_rise_edge == SYNC_EDGES + PRECHARGE_CYCLES,
              "flags as ready rises: ready on time");
        check(valid === 1'b0 && valid_rises == 0, "flags as ready rises: no valid yet");
        wait_edges(SYNC_EDGES + PRECHARGE_CYCLES + READY_TO_VALID - 1);
        check(valid === 1'b0 && valid_rises == 0, "flags as ready rises: no valid on the fourth edge");
        wait_edges(SYNC_EDGES + PRECHARGE_CYCLES + READY_TO_VALID);
        check(valid === 1'b1 && valid_rises == 1
              && valid_rise_edge == SYNC_EDGES + PRECHARGE_CYCLES + READY_TO_VALID,
              "flags as ready rises: valid on the fifth edge after ready");
        check(win === 3'd6 && multi === 1'b0, "flags as ready rises: address of channel 6");

        // FLAGS HIGH FROM PRECHARGE
        // Every follower conducts in the bias precharge, so all eight flags are high at ready and
        // the array settles to the winner 10 to 50 ns later. The rows start on the falling clock
        // edge, 10 ns after the edge that raises ready, and valid rises four edges after the first
        // edge that samples the winner.
        wake_with_flags_high("flags high until 10 ns after ready");
        flag = 8'h08;
        expect_winner_only("flags high until 10 ns after ready", 3'd3, READY_TO_VALID);

        wake_with_flags_high("flags high past the first edge after ready");
        fork
            #20 flag = 8'h08;
            expect_winner_only("flags high past the first edge after ready", 3'd3, READY_TO_VALID + 1);
        join

        wake_with_flags_high("flags high past the second edge after ready");
        fork
            #40 flag = 8'h08;
            expect_winner_only("flags high past the second edge after ready", 3'd3, READY_TO_VALID + 2);
        join

        // A wrong state of 18 ns is sampled by one edge only and must never reach valid, both
        // straight after the precharge flags and between two samples of the winner.
        wake_with_flags_high("wrong channel on the first edge after ready");
        fork
            begin
                flag = 8'h04;
                #18 flag = 8'h08;
            end
            expect_winner_only("wrong channel on the first edge after ready", 3'd3, READY_TO_VALID + 1);
        join

        wake_with_flags_high("wrong tie between samples of the winner");
        fork
            begin
                flag = 8'h08;
                #15 flag = 8'h0c;
                #18 flag = 8'h08;
            end
            expect_winner_only("wrong tie between samples of the winner", 3'd3, READY_TO_VALID + 2);
        join

        // EVERY CHANNEL ALONE
        // The changes come at early, mid and late phases of the clock in turn.
        for (int channel = 0; channel < 8; channel++) begin
            change_flags(8'b1 << channel, 0.5 + 9.5 * (channel % 3));
            expect_address($sformatf("channel %0d alone", channel), 3'(channel), 1'b0);
        end

        // TIES AND NO FLAG
        change_flags(8'h03, 0.5);
        expect_address("tie of channels 0 and 1", 3'd0, 1'b1);
        change_flags(8'h07, 10.0);
        expect_address("third flag joins a tie", 3'd0, 1'b1);
        change_flags(8'h81, 19.5);
        expect_address("tie of channels 0 and 7", 3'd0, 1'b1);
        change_flags(8'h60, 5.0);
        expect_address("tie of channels 5 and 6", 3'd5, 1'b1);
        change_flags(8'hff, 15.0);
        expect_address("tie of all eight", 3'd0, 1'b1);
        change_flags(8'h00, 0.5);
        expect_address("no flag", 3'd0, 1'b1);
        change_flags(8'h10, 10.0);
        expect_address("channel 4 after no flag", 3'd4, 1'b0);

        // FLAG GLITCHES
        // A glitch that no edge samples has no effect. One that a single edge samples clears
        // valid for three cycles, and valid comes back with the old address.
        @(posedge clk);
        #4;
        clear_records();
        flag = 8'h14;
        #8 flag = 8'h10;
        wait_edges(CHANGE_RISE_EDGE + 2);
        check(valid === 1'b1 && valid_falls == 0 && win === 3'd4 && multi === 1'b0,
              "glitch between edges: no effect");

        @(posedge clk);
        #5;
        clear_records();
        flag = 8'h02;
        #(PERIOD) flag = 8'h10;
        while (edges < GLITCH_RISE_EDGE + 2) begin
            @(negedge clk);
            check(valid === 1'b0 || (win === 3'd4 && multi === 1'b0),
                  "glitch of one cycle: valid shows only the old address");
        end
        check(valid_falls == 1 && valid_fall_edge == CHANGE_FALL_EDGE
              && valid_rises == 1 && valid_rise_edge == GLITCH_RISE_EDGE,
              "glitch of one cycle: valid low for three cycles");
        check(valid === 1'b1 && win === 3'd4 && multi === 1'b0, "glitch of one cycle: old address");

        // RESET IN A ROW
        change_flags(8'h48, 7.0);
        expect_address("tie before reset in a row", 3'd3, 1'b1);
        pulse_reset("reset in a row", 9.0);
        expect_wake("wake after reset in a row");

        // DROP IN A ROW
        check(valid === 1'b1 && win === 3'd3 && multi === 1'b1, "before drop in a row: valid");
        lower_en(4.0);
        expect_drop("drop in a row", 1'b1);
        flag = FLAGS;

        // MAXIMUM MODE
        // Flags stay set through every maximum wake, and no address may come of them.
        #(3 * PERIOD);
        mode = 1'b1;
        expected_mode = 1'b1;
        raise_en(8.0);
        expect_wake("maximum wake");
        flag = 8'hff;
        #(8 * PERIOD);
        check(valid === 1'b0 && valid_rises == 0 && ready === 1'b1, "maximum wake: all flags set, no valid");
        flag = 8'h08;

        @(posedge clk);
        #3;
        clear_records();
        mode = 1'b0;
        #(8 * PERIOD);
        check(pd === 1'b0 && ready === 1'b1 && pd_min === 1'b1 && pd_max === 1'b0
              && pd_min_falls == 0 && pd_max_rises == 0, "mode change in a maximum wake: no effect");
        check(valid === 1'b0 && valid_rises == 0, "mode change in a maximum wake: no valid");
        lower_en(2.0);
        expect_drop("drop from a maximum wake", 1'b1);
        expected_mode = 1'b0;
        raise_en(8.0);
        expect_wake("minimum wake after a change in a maximum wake");

        // A change in precharge must not move the arrays or the address either.
        lower_en(2.0);
        expect_drop("drop before a mode change in precharge", 1'b1);
        raise_en(8.0);
        fork
            expect_wake("mode change in precharge");
            #((SYNC_EDGES + 3) * PERIOD) mode = 1'b1;
        join
        #(4 * PERIOD);
        check(valid === 1'b1 && valid_falls == 0 && win === 3'd3 && pd_min === 1'b0 && pd_max === 1'b1,
              "mode change in precharge: minimum mode holds");
        lower_en(2.0);
        expect_drop("drop after a mode change in precharge", 1'b1);
        expected_mode = 1'b1;
        raise_en(8.0);
        expect_wake("maximum wake after a change in a minimum wake");

        // LATCH EDGE
        // mode goes through as many flops as en, so a change together with en is taken at once,
        // and one after the first edge has sampled en waits for the next wake.
        lower_en(2.0);
        expect_drop("drop before mode with en", 1'b1);
        @(posedge clk);
        #8;
        clear_records();
        en = 1'b1;
        mode = 1'b0;
        expected_mode = 1'b0;
        expect_wake("mode changed together with en");

        lower_en(2.0);
        expect_drop("drop before mode after en", 1'b1);
        raise_en(8.0);
        fork
            expect_wake("mode changed one cycle after en");
            #(PERIOD) mode = 1'b1;
        join
        lower_en(2.0);
        expect_drop("drop after mode after en", 1'b1);
        expected_mode = 1'b1;
        raise_en(8.0);
        expect_wake("maximum wake after mode after en");

        // ONE CYCLE OF POWER-DOWN
        // A low pulse on en that one edge samples is a power-down, so the mode may change through it.
        mode = 1'b0;
        @(negedge clk);
        #6;
        clear_records();
        start = $realtime;
        en = 1'b0;
        #8 en = 1'b1;
        #(start + SYNC_EDGES * PERIOD + SETTLE - $realtime);
        check_asleep("one cycle of power-down");
        check(pd_max_rises == 1 && pd_max_rise_edge == pd_rise_edge && near(pd_max_rise_time, pd_rise_time)
              && pd_min_falls == 0 && pd_min_rises == 0, "one cycle of power-down: pd_max rises with pd");
        #(PERIOD);
        check(pd === 1'b0 && pd_falls == 1 && pd_min === 1'b0 && pd_min_falls == 1
              && pd_min_fall_edge == pd_fall_edge && near(pd_min_fall_time, pd_fall_time)
              && pd_max === 1'b1 && pd_max_falls == 0, "one cycle of power-down: pd_min falls with pd");
        wait_edges(SYNC_EDGES + 1 + PRECHARGE_CYCLES + READY_TO_VALID);
        check(ready === 1'b1 && valid === 1'b1 && valid_rises == 1
              && valid_rise_edge == ready_rise_edge + READY_TO_VALID && win === 3'd3 && multi === 1'b0,
              "one cycle of power-down: minimum wake with its address");
        expected_mode = 1'b0;

        // RESET IN MAXIMUM MODE
        lower_en(2.0);
        expect_drop("drop before reset in a maximum wake", 1'b1);
        mode = 1'b1;
        expected_mode = 1'b1;
        raise_en(8.0);
        expect_wake("maximum wake before reset");
        pulse_reset("reset in a maximum wake", 7.0);
        expect_wake("maximum wake after reset");

        // ALTERNATING WAKES
        // The mode changes at a different time of each power-down, with one flag set each time.
        for (int wake = 0; wake < 6; wake++) begin
            lower_en(1.0 + 3.0 * wake);
            expect_drop($sformatf("drop before alternating wake %0d", wake), 1'b1);
            #(0.5 + 3.5 * wake);
            mode = ~mode;
            expected_mode = mode;
            flag = 8'b1 << wake;
            raise_en(19.0 - 3.0 * wake);
            expect_wake($sformatf("alternating wake %0d in %s mode", wake, mode ? "maximum" : "minimum"));
            #(4 * PERIOD);
            check_selection($sformatf("alternating wake %0d, later", wake));
        end

        lower_en(2.0);
        expect_drop("drop after alternating wakes", 1'b1);
        mode = 1'b0;
        expected_mode = 1'b0;
        flag = FLAGS;

        raise_en(8.0);
        expect_wake("final wake");
        lower_en(2.0);
        expect_drop("final drop", 1'b1);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
