`timescale 1ns / 1ps

module lipari_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tm,
    input  logic        en,
    input  logic        busy,
    input  logic        eoc,
    input  logic [15:0] d,
    input  logic [9:0]  q,
    input  logic        half,
    output logic        arm,
    output logic        fe_arm,
    output logic        hold,
    output logic        read,
    output logic        arb_rst,
    output logic        ring_rst,
    output logic        cnt_rst,
    output logic        tm_gate,
    output logic        abort,
    output logic [9:0]  coarse,
    output logic [4:0]  fine,
    output logic        valid,
    output logic        overflow,
    output logic        error
);

    localparam int RING_RESET_CLKS = 2;
    localparam int TEST_GATE_CLKS = 8;
    localparam int ABORT_CLKS = 4;
    localparam int MAX_ATTEMPTS = 3;

    // eoc must rise within two clk periods of a strobe, and the synchroniser adds two more
    localparam int EOC_WAIT_CLKS = 4;

    typedef enum logic [3:0] {
        RING_RESET,
        RING_SETTLE,
        READ_B_SETUP,
        READ_B_MASK,
        READ_B_WAIT,
        PRESENT,
        REARM,
        ARMED,
        RUNNING,
        TEST_GATE,
        READ_A_WAIT,
        READ_A_SETUP
    } state_t;

    // reset release and input synchronisers

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    logic [1:0] busy_sync, en_sync, eoc_sync, tm_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            busy_sync <= '0;
            en_sync   <= '0;
            eoc_sync  <= '0;
            tm_sync   <= '0;
        end else begin
            busy_sync <= {busy_sync[0], busy};
            en_sync   <= {en_sync[0], en};
            eoc_sync  <= {eoc_sync[0], eoc};
            tm_sync   <= {tm_sync[0], tm};
        end
    end

    logic busy_s, en_s, eoc_s, tm_s;
    assign busy_s = busy_sync[1];
    assign en_s   = en_sync[1];
    assign eoc_s  = eoc_sync[1];
    assign tm_s   = tm_sync[1];

    // decode

    function automatic logic [4:0] popcount16(input logic [15:0] bits);
        logic [4:0] count;
        count = '0;
        for (int i = 0; i < 16; i++) count = count + 5'(bits[i]);
        return count;
    endfunction

    function automatic logic [3:0] popcount8(input logic [7:0] bits);
        logic [3:0] count;
        count = '0;
        for (int i = 0; i < 8; i++) count = count + 4'(bits[i]);
        return count;
    endfunction

    // fine position of a full read, f = 0 .. 31
    function automatic logic [4:0] fine_of_read_a(input logic [15:0] bits);
        logic [4:0] count;
        count = popcount16(bits);
        return bits[15] ? 5'(6'd32 - 6'(count)) : count;
    endfunction

    // fine position of a masked read, even bits only
    function automatic logic [4:0] fine_of_read_b(input logic [15:0] bits);
        logic [7:0] even;
        logic [4:0] twice;
        for (int k = 0; k < 8; k++) even[k] = bits[2 * k];
        twice = {popcount8(even), 1'b0};
        return even[7] ? 5'(6'd32 - 6'(twice)) : twice;
    endfunction

    logic [15:0] end_d;
    logic [9:0]  end_q;
    logic        end_half;
    logic [4:0]  start_g;
    logic [4:0]  next_start_g;

    logic [4:0] end_g;
    logic       start_late;
    logic       count_short;
    logic       count_long;
    logic signed [16:0] periods;
    logic signed [16:0] code;

    // g counts from p0's rising edge (g 31 to 0) and p8's is at g 15 to 16
    assign end_g = fine_of_read_a(end_d) + 5'd31;
    assign start_late = start_g >= 5'd16;

    // near p0's edge the count is checked against half, which was sampled half a period away
    assign count_short = (end_g < 5'd8) && (end_q[0] != (end_half ^ start_late));
    assign count_long = (end_g >= 5'd24) && (end_q[0] != (end_half ^ 1'b1 ^ start_late));

    always_comb begin
        periods = signed'(17'(end_q));
        if (count_short) periods = periods + 17'sd1;
        else if (count_long) periods = periods - 17'sd1;
        code = (periods <<< 5) + signed'(17'(end_g)) - signed'(17'(start_g));
    end

    // sequencer

    state_t     state;
    logic [3:0] timer;
    logic [1:0] attempts;
    logic       have_end;
    logic       en_dropped;
    logic       start_bad;
    logic       flag_overflow;
    logic       flag_error;

    logic timer_done_eoc;
    assign timer_done_eoc = timer >= 4'(EOC_WAIT_CLKS - 1);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state         <= RING_RESET;
            timer         <= '0;
            attempts      <= '0;
            arm           <= 1'b0;
            fe_arm        <= 1'b0;
            hold          <= 1'b0;
            read          <= 1'b0;
            arb_rst       <= 1'b1;
            ring_rst      <= 1'b0;
            cnt_rst       <= 1'b1;
            tm_gate       <= 1'b0;
            abort         <= 1'b0;
            coarse        <= '0;
            fine          <= '0;
            valid         <= 1'b0;
            overflow      <= 1'b0;
            error         <= 1'b0;
            end_d         <= '0;
            end_q         <= '0;
            end_half      <= 1'b0;
            start_g       <= 5'd31;
            next_start_g  <= 5'd31;
            have_end      <= 1'b0;
            en_dropped    <= 1'b0;
            start_bad     <= 1'b0;
            flag_overflow <= 1'b0;
            flag_error    <= 1'b0;
        end else begin
            valid <= 1'b0;
            timer <= timer + 4'd1;

            if (!en_s && (state == RUNNING || state == TEST_GATE || state == READ_A_WAIT
                          || state == READ_A_SETUP))
                en_dropped <= 1'b1;

            case (state)
                // ring_rst with arm low, then read B of the reset state
                RING_RESET: begin
                    ring_rst <= 1'b1;
                    if (timer >= 4'(RING_RESET_CLKS)) begin
                        ring_rst <= 1'b0;
                        timer    <= '0;
                        state    <= RING_SETTLE;
                    end
                end

                RING_SETTLE: begin
                    timer    <= '0;
                    attempts <= '0;
                    state    <= READ_B_SETUP;
                end

                // arbiters held in reset until eoc is seen low, then mask, then strobe
                READ_B_SETUP: begin
                    arb_rst <= 1'b1;
                    if (!eoc_s || timer_done_eoc) begin
                        if (eoc_s) flag_error <= 1'b1;
                        read  <= 1'b1;
                        state <= READ_B_MASK;
                    end
                end

                READ_B_MASK: begin
                    arb_rst <= 1'b0;
                    timer   <= '0;
                    state   <= READ_B_WAIT;
                end

                READ_B_WAIT: begin
                    if (eoc_s) begin
                        next_start_g <= fine_of_read_b(d) + 5'd31;
                        start_bad    <= 1'b0;
                        arb_rst      <= 1'b1;
                        read         <= 1'b0;
                        cnt_rst      <= 1'b1;
                        state        <= PRESENT;
                    end else if (timer_done_eoc) begin
                        flag_error <= 1'b1;
                        arb_rst    <= 1'b1;
                        timer      <= '0;
                        if (attempts < 2'(MAX_ATTEMPTS - 1)) begin
                            attempts <= attempts + 2'd1;
                            state    <= READ_B_SETUP;
                        end else begin
                            start_bad <= 1'b1;
                            read      <= 1'b0;
                            cnt_rst   <= 1'b1;
                            state     <= PRESENT;
                        end
                    end
                end

                // code out, then arm low for one period to clear engen
                PRESENT: begin
                    start_g <= next_start_g;
                    cnt_rst <= 1'b0;
                    arm     <= 1'b0;
                    fe_arm  <= 1'b0;
                    hold    <= 1'b0;
                    abort   <= 1'b0;
                    if (have_end) begin
                        valid    <= 1'b1;
                        overflow <= flag_overflow;
                        error    <= flag_error;
                        if (code < 0) begin
                            coarse <= '0;
                            fine   <= '0;
                            error  <= 1'b1;
                        end else if (code > 17'sd32767) begin
                            coarse   <= '1;
                            fine     <= '1;
                            overflow <= 1'b1;
                        end else begin
                            coarse <= code[14:5];
                            fine   <= code[4:0];
                        end
                    end
                    state <= REARM;
                end

                REARM: begin
                    arm           <= 1'b1;
                    fe_arm        <= !tm_s;
                    arb_rst       <= 1'b0;
                    have_end      <= 1'b0;
                    en_dropped    <= 1'b0;
                    flag_overflow <= 1'b0;
                    flag_error    <= start_bad;
                    timer         <= '0;
                    state         <= ARMED;
                end

                // the synchronisers still hold the last conversion for two periods after REARM, so
                // ARMED looks at them from its third period on. A change of mode passes through
                // PRESENT to re-arm the front end.
                ARMED: begin
                    attempts <= '0;
                    if (timer < 4'd2) begin
                        timer <= timer + 4'd1;
                    end else if (eoc_s) begin
                        end_d    <= d;
                        end_q    <= q;
                        end_half <= half;
                        have_end <= 1'b1;
                        if (!en_s) flag_error <= 1'b1;
                        hold     <= 1'b1;
                        arb_rst  <= 1'b1;
                        timer    <= '0;
                        state    <= READ_B_SETUP;
                    end else if (busy_s) begin
                        timer <= '0;
                        state <= RUNNING;
                    end else if (tm_s && !fe_arm) begin
                        tm_gate <= 1'b1;
                        timer   <= '0;
                        state   <= TEST_GATE;
                    end else if (tm_s == fe_arm) begin
                        state <= PRESENT;
                    end else begin
                        timer <= timer;
                    end
                end

                RUNNING: begin
                    if (eoc_s) begin
                        end_d    <= d;
                        end_q    <= q;
                        end_half <= half;
                        have_end <= 1'b1;
                        if (!en_s || en_dropped) flag_error <= 1'b1;
                        hold     <= 1'b1;
                        arb_rst  <= 1'b1;
                        timer    <= '0;
                        state    <= READ_B_SETUP;
                    end else if (timer >= 4'(ABORT_CLKS - 1)) begin
                        abort         <= 1'b1;
                        flag_overflow <= 1'b1;
                        timer         <= '0;
                        state         <= READ_A_WAIT;
                    end
                end

                // tm_gate comes from this one flip-flop, so both edges share its delay
                TEST_GATE: begin
                    if (timer >= 4'(TEST_GATE_CLKS - 1)) begin
                        tm_gate <= 1'b0;
                        timer   <= '0;
                        state   <= READ_A_WAIT;
                    end
                end

                READ_A_WAIT: begin
                    if (eoc_s) begin
                        end_d    <= d;
                        end_q    <= q;
                        end_half <= half;
                        have_end <= 1'b1;
                        if (!en_s || en_dropped) flag_error <= 1'b1;
                        hold     <= 1'b1;
                        arb_rst  <= 1'b1;
                        timer    <= '0;
                        attempts <= '0;
                        state    <= READ_B_SETUP;
                    end else if (timer_done_eoc) begin
                        flag_error <= 1'b1;
                        timer      <= '0;
                        if (attempts < 2'(MAX_ATTEMPTS - 1)) begin
                            attempts <= attempts + 2'd1;
                            arb_rst  <= 1'b1;
                            state    <= READ_A_SETUP;
                        end else begin
                            end_d    <= d;
                            end_q    <= q;
                            end_half <= half;
                            have_end <= 1'b1;
                            hold     <= 1'b1;
                            arb_rst  <= 1'b1;
                            attempts <= '0;
                            state    <= READ_B_SETUP;
                        end
                    end
                end

                // strobe again once the arbiters are seen reset
                READ_A_SETUP: begin
                    if (!eoc_s || timer_done_eoc) begin
                        arb_rst <= 1'b0;
                        timer   <= '0;
                        state   <= READ_A_WAIT;
                    end
                end

                default: state <= RING_RESET;
            endcase
        end
    end

endmodule
