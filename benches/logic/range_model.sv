// ------------------------------------------------------------------
// range_model.sv   reference model of the monitor sweep
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module range_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        auto,
    input  logic [15:0] range_manual,
    input  logic [2:0]  n_shift,
    input  logic [13:0] count_up,
    input  logic [13:0] count_down,
    input  logic [7:0]  pre_length,
    input  logic [11:0] sweep_interval,
    input  logic        cmp,
    output logic [3:0]  sel,
    output logic        pre,
    output logic        conn,
    output logic        blank,
    output logic        strobe,
    output logic        swap,
    output logic        tneg,
    output logic        mon_en,
    output logic [15:0] range,
    output logic [13:0] count_last
);

    // ------------------------------------------------------------ state
    logic [15:0] decided;
    logic [15:0] open;          // bits whose last decision could go either way
    int          count_low  = 0;
    int          count_high = 0;
    bit          powered   = 0; // first reset seen
    bit          aborted   = 1;
    bit          edge_held = 0; // the edge that ended a reset starts the sweep
    realtime     edge_time;

    // decision statistics
    int decisions_low  = 0;
    int decisions_high = 0;
    int decisions_held = 0;
    int race_samples   = 0;

    assign range = auto ? decided : range_manual;

    // ------------------------------------------------------------ comparator history
    // A sample whose dec moved on the taking edge itself may be read as
    // either value, so the last change and the value before it are kept.
    logic    cmp_seen   = 1'bx;
    logic    cmp_before = 1'bx;
    realtime cmp_moved  = -1.0;

    always @(cmp) begin
        cmp_before = cmp_seen;
        cmp_seen   = cmp;
        cmp_moved  = $realtime;
    end

    // ------------------------------------------------------------ clock steps
    task automatic enter_reset();
        aborted    = 1;
        sel        = 4'd0;
        count_last = 14'd0;
        count_low  = 0;
        count_high = 0;
        {pre, conn, blank, strobe, swap, tneg, mon_en} = 7'd0;
        if (!powered) begin
            decided = 16'hFFFF;
            open    = 16'h0000;
            powered = 1;
        end
    endtask

    task automatic next_clock();
        if (edge_held) begin
            edge_held = 0;
        end else begin
            @(posedge clk);
            edge_time = $realtime;
            #1;
        end
        if (rst_n !== 1'b1)
            enter_reset();
    endtask

    task automatic pass_clocks(input int clocks);
        repeat (clocks) begin
            if (aborted)
                return;
            next_clock();
        end
    endtask

    // ------------------------------------------------------------ decision
    // The count is known to lie in [low, high]; a bit is settled when
    // every count in that range leads to the same value.
    task automatic decide(input int channel, input int low, input int high);
        bit can_low, can_high, can_hold;

        count_last = 14'(low);
        count_low  = low;
        count_high = high;
        can_low  = 0;
        can_high = 0;
        can_hold = 0;
        for (int count = low; count <= high; count++) begin
            if (count >= count_up)
                can_low = 1;
            else if (count <= count_down)
                can_high = 1;
            else
                can_hold = 1;
        end

        if (can_hold && open[channel]) begin
            can_low  = 1;
            can_high = 1;
        end else if (can_hold) begin
            if (decided[channel])
                can_high = 1;
            else
                can_low = 1;
        end

        if (can_low && can_high) begin
            open[channel] = 1;
        end else begin
            open[channel]    = 0;
            decided[channel] = can_high;
        end

        if (low == high && high >= count_up)
            decisions_low++;
        else if (low == high && high <= count_down)
            decisions_high++;
        else if (low == high)
            decisions_held++;
    endtask

    // Called by the checker before each compare: an open bit takes the
    // value that the design shows, which must then be kept.
    task automatic adopt(input logic [15:0] shown, input logic [13:0] shown_count);
        if (count_low != count_high && !$isunknown(shown_count)
            && shown_count >= count_low && shown_count <= count_high) begin
            count_last = shown_count;
            count_low  = shown_count;
            count_high = shown_count;
        end
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            if (open[bit_index] && auto && !$isunknown(shown[bit_index])) begin
                decided[bit_index] = shown[bit_index];
                open[bit_index]    = 0;
            end
        end
    endtask

    // ------------------------------------------------------------ one visit
    task automatic visit(input int channel);
        int  precharge;
        int  samples;
        int  low;
        int  high;
        int  phase;
        bit  beyond_now;
        bit  beyond_before;

        precharge = 32 * ((pre_length == 0) ? 1 : int'(pre_length));
        samples   = 64 << n_shift;
        low       = 0;
        high      = 0;

        // precharge, electrode held by blank
        next_clock();
        if (aborted)
            return;
        sel    = 4'(channel);
        mon_en = 1;
        pre    = 1;
        blank  = 1;
        conn   = 0;
        pass_clocks(precharge - 1);

        // connected, still blanked
        next_clock();
        if (aborted)
            return;
        pre  = 0;
        conn = 1;
        pass_clocks(32);

        // wait for settle and the high-pass states
        next_clock();
        if (aborted)
            return;
        blank = 0;
        pass_clocks(63);

        // comparator samples in the four phases
        for (int sample = 0; sample < samples; sample++) begin
            phase = sample % 4;

            next_clock();
            if (aborted)
                return;
            swap = (phase == 1) || (phase == 3);
            tneg = (phase == 1) || (phase == 2);

            next_clock();
            if (aborted)
                return;
            strobe = 1;

            next_clock();
            if (aborted)
                return;
            strobe = 0;

            // taken by the synchroniser on this edge
            next_clock();
            if (aborted)
                return;
            beyond_now = cmp ^ tneg;
            if (cmp_moved == edge_time) begin
                beyond_before = cmp_before ^ tneg;
                low  += (beyond_now && beyond_before) ? 1 : 0;
                high += (beyond_now || beyond_before) ? 1 : 0;
                race_samples++;
            end else begin
                low  += beyond_now;
                high += beyond_now;
            end
        end

        // last sample still on its way through the synchroniser
        next_clock();
        if (aborted)
            return;
        swap = 0;
        tneg = 0;
        pass_clocks(1);

        // decision, then the electrode is let go
        next_clock();
        if (aborted)
            return;
        decide(channel, low, high);
        conn = 0;
    endtask

    // ------------------------------------------------------------ sweeps
    task automatic sweep();
        int idle;

        for (int channel = 0; channel < 16; channel++) begin
            visit(channel);
            if (aborted)
                return;
        end

        next_clock();
        if (aborted)
            return;
        idle   = 1024 * ((sweep_interval == 0) ? 1 : int'(sweep_interval));
        mon_en = 0;
        sel    = 4'd0;
        pass_clocks(idle - 1);
    endtask

    initial begin
        sel     = 4'bx;
        {pre, conn, blank, strobe, swap, tneg, mon_en} = 7'bx;
        count_last = 14'bx;
        decided = 16'bx;
        open    = 16'h0000;

        forever begin
            if (aborted) begin
                forever begin
                    @(posedge clk);
                    edge_time = $realtime;
                    #1;
                    if (rst_n === 1'b1 && powered)
                        break;
                    if (rst_n !== 1'b1)
                        enter_reset();
                end
                aborted   = 0;
                edge_held = 1;
            end
            sweep();
        end
    end

endmodule
