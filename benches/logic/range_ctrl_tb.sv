// ------------------------------------------------------------------
// range_ctrl_tb.sv   range_ctrl against its reference model
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module range_ctrl_tb;

    // ------------------------------------------------------------ clock
    // 32.768 kHz
    localparam realtime HALF_PERIOD = 15258.789;

    logic clk = 1'b0;
    always #(HALF_PERIOD) clk = ~clk;

    // ------------------------------------------------------------ design and model
    logic        rst_n          = 1'b0;
    logic        auto           = 1'b1;
    logic [15:0] range_manual   = 16'h0000;
    logic [2:0]  n_shift        = 3'd0;
    logic [13:0] count_up       = 14'd16;
    logic [13:0] count_down     = 14'd4;
    logic [7:0]  pre_length     = 8'd1;
    logic [11:0] sweep_interval = 12'd1;
    logic        cmp            = 1'b0;

    wire [3:0]  sel,    model_sel;
    wire        pre,    model_pre;
    wire        conn,   model_conn;
    wire        blank,  model_blank;
    wire        strobe, model_strobe;
    wire        swap,   model_swap;
    wire        tneg,   model_tneg;
    wire        mon_en, model_mon_en;
    wire [15:0] range,  model_range;
    wire [13:0] count_last, model_count_last;

    range_ctrl dut (
        .clk, .rst_n, .auto, .range_manual, .n_shift, .count_up, .count_down,
        .pre_length, .sweep_interval, .cmp,
        .sel, .pre, .conn, .blank, .strobe, .swap, .tneg, .mon_en, .range, .count_last
    );

    range_model model (
        .clk, .rst_n, .auto, .range_manual, .n_shift, .count_up, .count_down,
        .pre_length, .sweep_interval, .cmp,
        .sel    (model_sel),
        .pre    (model_pre),
        .conn   (model_conn),
        .blank  (model_blank),
        .strobe (model_strobe),
        .swap   (model_swap),
        .tneg   (model_tneg),
        .mon_en (model_mon_en),
        .range  (model_range),
        .count_last (model_count_last)
    );

    // ------------------------------------------------------------ comparator
    // Differences and the threshold are in units of 10 uV.
    localparam int THRESHOLD = 1000;
    localparam int LATCH_RESET       = 100;     // ns after strobe rises
    localparam int DECISION_EARLIEST = 1000;
    localparam int DECISION_SPREAD   = 29000;

    typedef enum int {
        STREAM_LOW,
        STREAM_HIGH,
        STREAM_RANDOM,
        STREAM_NOISE,
        STREAM_RACE
    } stream_t;

    stream_t stream  = STREAM_LOW;
    int      density = 500;            // per mille of dec high
    int      sigma   = 1000;
    int      seed    = 20240;

    int      density_list[3] = '{100, 500, 900};

    task automatic draw(output logic dec);
        int noise;
        int difference;

        case (stream)
            STREAM_LOW:  dec = 1'b0;
            STREAM_HIGH: dec = 1'b1;
            STREAM_NOISE: begin
                noise      = $dist_normal(seed, 0, sigma);
                difference = swap ? -noise : noise;
                dec        = tneg ? (difference > -THRESHOLD) : (difference > THRESHOLD);
            end
            default:     dec = ($unsigned($random(seed)) % 1000) < density;
        endcase
    endtask

    // The latch shows noise from soon after strobe rises until its
    // decision, which lands anywhere in the strobe's clock. A race stream
    // instead moves dec on the very edge at which the synchroniser's first
    // flop takes it, two edges after strobe rose.
    always @(posedge strobe) begin
        logic dec;

        if (stream == STREAM_RACE) begin
            @(posedge clk);
            @(posedge clk);
            draw(dec);
            cmp = dec;
        end else begin
            #(LATCH_RESET);
            cmp = $random(seed);
            #(DECISION_EARLIEST + $unsigned($random(seed)) % DECISION_SPREAD);
            draw(dec);
            cmp = dec;
        end
    end

    // ------------------------------------------------------------ checker
    int    wrong_outputs   = 0;
    int    unknown_outputs = 0;
    int    compared        = 0;
    int    cases           = 0;
    bit    released        = 0;
    string prefix          = "";

    wire [40:0] shown    = {sel, pre, conn, blank, strobe, swap, tneg, mon_en, range, count_last};
    wire [40:0] expected = {model_sel, model_pre, model_conn, model_blank, model_strobe,
                            model_swap, model_tneg, model_mon_en, model_range, model_count_last};

    always @(posedge rst_n)
        if (model.powered)
            released = 1;

    always @(negedge clk) begin
        if (model.powered) begin
            model.adopt(range, count_last);
            #1;
            compared++;
            if (shown !== expected) begin
                wrong_outputs++;
                if (wrong_outputs <= 10)
                    $display("mismatch at %0.1f us in case %0d: design %h, model %h",
                             $realtime / 1000.0, cases, shown, expected);
            end
        end
        if (released && $isunknown(shown))
            unknown_outputs++;
    end

    // +plant_unknown leaves strobe unknown for ten clocks, which both
    // counts must show.
    initial begin
        if ($test$plusargs("plant_unknown")) begin
            clocks(500);
            force strobe = 1'bx;
            clocks(10);
            release strobe;
        end
    end

    // ------------------------------------------------------------ scenario steps
    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Each case starts under reset, which also cuts the last case's sweep
    // short; its settings change only while rst_n is low.
    task automatic begin_case(input stream_t kind, input int shift, input int up, input int down);
        @(negedge clk);
        rst_n = 1'b0;
        clocks(2);
        stream     = kind;
        n_shift    = 3'(shift);
        count_up   = 14'(up);
        count_down = 14'(down);
        clocks(1);
        rst_n = 1'b1;
        cases++;
    endtask

    function automatic int visit_clocks();
        return 32 * ((pre_length == 0) ? 1 : int'(pre_length)) + (256 << n_shift) + 100;
    endfunction

    function automatic int sweep_clocks();
        return 16 * visit_clocks() + 1024 * ((sweep_interval == 0) ? 1 : int'(sweep_interval));
    endfunction

    // ------------------------------------------------------------ scenarios
    initial begin
        void'($value$plusargs("prefix=%s", prefix));

        // power-up reset, then a quiet comparator that reads beyond on half the samples
        clocks(3);
        rst_n = 1'b1;
        cases++;
        clocks(sweep_clocks() + 800);

        // all high against a threshold pair that keeps N/2 as high range
        begin_case(STREAM_HIGH, 0, 40, 32);
        clocks(sweep_clocks() + 500);

        // noise well above and well below the threshold
        density = 500;
        sigma   = 3000;
        begin_case(STREAM_NOISE, 0, 16, 4);
        clocks(sweep_clocks());
        sigma = 300;
        begin_case(STREAM_NOISE, 0, 16, 4);
        clocks(sweep_clocks());

        // noise near the threshold: normal, equal and inverted pairs
        sigma = 1000;
        begin_case(STREAM_NOISE, 0, 12, 8);
        clocks(2 * sweep_clocks());
        begin_case(STREAM_NOISE, 0, 10, 10);
        clocks(sweep_clocks());
        begin_case(STREAM_NOISE, 0, 8, 12);
        clocks(sweep_clocks());
        begin_case(STREAM_NOISE, 0, 0, 0);
        clocks(visit_clocks() * 3);
        begin_case(STREAM_NOISE, 0, 16383, 16383);
        clocks(visit_clocks() * 3);

        // random streams at several densities, and dec moving on the taking edge
        foreach (density_list[index]) begin
            density = density_list[index];
            begin_case(STREAM_RANDOM, 0, 33, 31);
            clocks(sweep_clocks() / 2);
        end
        density = 500;
        begin_case(STREAM_RACE, 0, 33, 31);
        clocks(2 * sweep_clocks());
        begin_case(STREAM_LOW, 0, 33, 31);
        clocks(sweep_clocks());

        // every sample count; long visits are cut short by the next reset
        sigma = 1000;
        for (int shift = 1; shift < 8; shift++) begin
            begin_case(STREAM_NOISE, shift, (64 << shift) / 8 + 2, (64 << shift) / 8 - 2);
            if (shift < 3)
                clocks(sweep_clocks());
            else
                clocks(visit_clocks() * 5 / 2);
        end

        // precharge lengths
        pre_length = 8'd0;
        begin_case(STREAM_NOISE, 0, 12, 8);
        clocks(sweep_clocks());
        pre_length = 8'd255;
        begin_case(STREAM_NOISE, 0, 12, 8);
        clocks(visit_clocks() * 5 / 2);
        pre_length = 8'd1;

        // manual range switched on and off in the middle of a sweep
        begin_case(STREAM_NOISE, 0, 12, 8);
        clocks(visit_clocks() * 3 / 2);
        repeat (40) begin
            #(HALF_PERIOD / 3);
            auto         = 1'b0;
            range_manual = 16'($random(seed));
            clocks(37);
            #(HALF_PERIOD / 5);
            range_manual = 16'($random(seed));
            clocks(23);
            #(HALF_PERIOD / 7);
            auto = 1'b1;
            clocks(61);
        end
        clocks(sweep_clocks());

        // reset in the middle of a visit, then in the idle interval
        begin_case(STREAM_NOISE, 0, 12, 8);
        clocks(visit_clocks() * 7 / 2);
        rst_n = 1'b0;
        clocks(1);
        rst_n = 1'b1;
        cases++;
        clocks(visit_clocks() * 5 / 2);
        rst_n = 1'b0;
        clocks(5);
        rst_n = 1'b1;
        cases++;
        @(negedge mon_en);
        clocks(300);
        rst_n = 1'b0;
        clocks(2);
        rst_n = 1'b1;
        cases++;
        clocks(sweep_clocks());

        // idle interval of 0 and of 3 units
        sweep_interval = 12'd0;
        begin_case(STREAM_NOISE, 0, 12, 8);
        clocks(sweep_clocks() + visit_clocks());
        sweep_interval = 12'd3;
        begin_case(STREAM_NOISE, 0, 12, 8);
        clocks(sweep_clocks() + visit_clocks());

        $display("%swrong_outputs = %0d", prefix, wrong_outputs);
        $display("%sunknown_outputs = %0d", prefix, unknown_outputs);
        $display("%scompared_clocks = %0d", prefix, compared);
        $display("%scases = %0d", prefix, cases);
        $display("%sdecisions_low = %0d", prefix, model.decisions_low);
        $display("%sdecisions_high = %0d", prefix, model.decisions_high);
        $display("%sdecisions_held = %0d", prefix, model.decisions_held);
        $display("%srace_samples = %0d", prefix, model.race_samples);
        $finish;
    end

endmodule
