// ------------------------------------------------------------------
// range_ctrl.sv   monitor sweep and range bit decisions
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module range_ctrl (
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

    // ------------------------------------------------------------ constants
    // A random power-up state matches the signature with a chance of 2^-16.
    localparam logic [15:0] SIGNATURE    = 16'hA5A5;
    localparam int          BLANK_CLOCKS = 33;
    localparam int          WAIT_CLOCKS  = 64;
    localparam int          DRAIN_CLOCKS = 2;

    typedef enum logic [2:0] {
        START,
        PRECHARGE,
        CONNECT,
        WAIT,
        SAMPLE,
        DRAIN,
        RELEASE,
        IDLE
    } state_t;

    state_t      state, state_next;
    logic [21:0] timer, timer_next;
    logic [3:0]  channel, channel_next;
    logic [13:0] count;
    logic [15:0] range_decided;

    logic [15:0] signature;

    // ------------------------------------------------------------ durations
    logic [12:0] precharge_clocks;
    logic [15:0] sample_clocks;
    logic [21:0] idle_clocks;
    logic [21:0] last_tick;

    always_comb begin
        precharge_clocks = {(pre_length == 8'd0) ? 8'd1 : pre_length, 5'd0};
        sample_clocks    = 16'd256 << n_shift;
        idle_clocks      = {(sweep_interval == 12'd0) ? 12'd1 : sweep_interval, 10'd0};

        case (state)
            PRECHARGE: last_tick = 22'(precharge_clocks) - 22'd1;
            CONNECT:   last_tick = 22'(BLANK_CLOCKS - 1);
            WAIT:      last_tick = 22'(WAIT_CLOCKS - 1);
            SAMPLE:    last_tick = 22'(sample_clocks) - 22'd1;
            DRAIN:     last_tick = 22'(DRAIN_CLOCKS - 1);
            IDLE:      last_tick = idle_clocks - 22'd1;
            default:   last_tick = 22'd0;
        endcase
    end

    // ------------------------------------------------------------ sequence
    logic at_end;

    always_comb begin
        at_end       = (timer == last_tick);
        state_next   = state;
        timer_next   = timer + 22'd1;
        channel_next = channel;

        if (at_end) begin
            timer_next = 22'd0;
            case (state)
                START:     begin state_next = PRECHARGE; channel_next = 4'd0; end
                PRECHARGE: state_next = CONNECT;
                CONNECT:   state_next = WAIT;
                WAIT:      state_next = SAMPLE;
                SAMPLE:    state_next = DRAIN;
                DRAIN:     state_next = RELEASE;
                RELEASE:   begin
                    if (channel == 4'd15) begin
                        state_next   = IDLE;
                        channel_next = 4'd0;
                    end else begin
                        state_next   = PRECHARGE;
                        channel_next = channel + 4'd1;
                    end
                end
                IDLE:      state_next = PRECHARGE;
                default:   state_next = START;
            endcase
        end
    end

    // ------------------------------------------------------------ comparator synchroniser
    // The first flop can go metastable when dec moves at the clock edge.
    logic [1:0] cmp_sync;
    logic [1:0] take;
    logic [1:0] take_tneg;

    always_ff @(posedge clk) cmp_sync <= {cmp_sync[0], cmp};

    // Each sample is taken one clock after strobe falls and reaches the
    // count two clocks later, carrying its own tneg along.
    wire take_now = (state == SAMPLE) && (timer[1:0] == 2'd2);

    // ------------------------------------------------------------ registers
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state     <= START;
            timer     <= 22'd0;
            channel   <= 4'd0;
            count     <= 14'd0;
            take      <= 2'b00;
            take_tneg <= 2'b00;
            sel       <= 4'd0;
            pre       <= 1'b0;
            conn      <= 1'b0;
            blank     <= 1'b0;
            strobe    <= 1'b0;
            swap      <= 1'b0;
            tneg      <= 1'b0;
            mon_en    <= 1'b0;
            count_last <= 14'd0;

            // An unknown signature fails the equality, so Icarus takes the
            // power-up branch as well.
            if (signature == SIGNATURE) begin
                // later reset keeps the decided bits
            end else begin
                range_decided <= 16'hFFFF;
            end
            signature <= SIGNATURE;
        end else begin
            // Rotate the signature by a byte, which leaves the pattern in
            // place. A flop that only ever loads one constant is replaced by
            // that constant in synthesis, and the power-up test would go.
            signature <= {signature[7:0], signature[15:8]};

            state   <= state_next;
            timer   <= timer_next;
            channel <= channel_next;

            // sample pipeline
            take      <= {take[0], take_now};
            take_tneg <= {take_tneg[0], tneg};
            if (take[1] && (cmp_sync[1] ^ take_tneg[1]))
                count <= count + 14'd1;

            // decision
            if (state == DRAIN && at_end) begin
                count_last <= count;
                if (count >= count_up)
                    range_decided[channel] <= 1'b0;
                else if (count <= count_down)
                    range_decided[channel] <= 1'b1;
            end

            // outputs
            sel    <= channel_next;
            mon_en <= (state_next != IDLE) && (state_next != START);
            pre    <= (state_next == PRECHARGE);
            blank  <= (state_next == PRECHARGE) || (state_next == CONNECT);
            conn   <= (state_next == CONNECT) || (state_next == WAIT)
                   || (state_next == SAMPLE) || (state_next == DRAIN);
            strobe <= (state_next == SAMPLE) && (timer_next[1:0] == 2'd1);
            swap   <= (state_next == SAMPLE) && timer_next[2];
            tneg   <= (state_next == SAMPLE) && (timer_next[2] ^ timer_next[3]);

            if (state_next == PRECHARGE && state != PRECHARGE)
                count <= 14'd0;
        end
    end

    assign range = auto ? range_decided : range_manual;

endmodule
