// ============================================================================
// caetone_ctrl.sv    Sequencer, trim register, search and watchdog
// ============================================================================

module caetone_ctrl #(
    parameter int DEFAULT_CODE = 11
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cal,
    input  logic       load,
    input  logic [4:0] code_in,
    input  logic       osc,
    output logic       pd_n,
    output logic       go,
    output logic       kick,
    output logic [4:0] code,
    output logic       done,
    output logic       fault,
    output logic [8:0] count
);

    localparam int WAKE_CYCLES   = 30;
    localparam int WATCH_CYCLES  = 64;
    localparam int TRIAL_PERIODS = 16;
    localparam int FINAL_PERIODS = 32;
    localparam int TRIAL_TARGET  = 160;
    localparam int FINAL_TARGET  = 320;
    localparam int SETTLE_EDGES  = 2;

    localparam int WAKE_WIDTH    = $clog2(WAKE_CYCLES);
    localparam int WATCH_WIDTH   = $clog2(WATCH_CYCLES);
    localparam int EDGE_WIDTH    = $clog2(FINAL_PERIODS);

    localparam logic [WAKE_WIDTH-1:0]  WAKE_LAST   = WAKE_WIDTH'(WAKE_CYCLES - 1);
    localparam logic [WATCH_WIDTH-1:0] WATCH_LAST  = WATCH_WIDTH'(WATCH_CYCLES - 1);
    localparam logic [EDGE_WIDTH-1:0]  TRIAL_LAST  = EDGE_WIDTH'(TRIAL_PERIODS - 1);
    localparam logic [EDGE_WIDTH-1:0]  FINAL_LAST  = EDGE_WIDTH'(FINAL_PERIODS - 1);
    localparam logic [EDGE_WIDTH-1:0]  SETTLE_LAST = EDGE_WIDTH'(SETTLE_EDGES - 1);
    localparam logic [8:0]             COUNT_FULL  = '1;
    localparam logic [4:0]             CODE_TOP    = '1;

    // State bits double as go and pd_n to keep both outputs glitch-free
    typedef enum logic [1:0] {
        OFF  = 2'b00,
        WAKE = 2'b01,
        RUN  = 2'b11
    } state_t;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        MEASURE
    } search_t;

    typedef enum logic [1:0] {
        TRIAL,
        LOWER,
        UPPER
    } phase_t;

    state_t                 state;
    logic [WAKE_WIDTH-1:0]  wake_count;
    logic [WATCH_WIDTH-1:0] watch_count;
    logic [2:0]             osc_sync;
    logic                   osc_rise;

    search_t                search;
    phase_t                 phase;
    logic [2:0]             bit_index;
    logic [4:0]             trial;
    logic [4:0]             kept;
    logic [EDGE_WIDTH-1:0]  edges;
    logic [8:0]             cycles;
    logic [8:0]             lower_count;
    logic                   cal_last;

    logic                   start;
    logic                   count_end;
    logic [8:0]             measured;
    logic [4:0]             decided;
    logic [9:0]             lower_error;
    logic [9:0]             upper_error;
    logic                   finish;
    logic                   store;
    logic [4:0]             result;

    assign pd_n = state[0];
    assign go   = state[1];
    assign code = (search == IDLE) ? kept : trial;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= OFF;
            wake_count <= '0;
            kick       <= 1'b0;
        end else if (!en) begin
            state      <= OFF;
            wake_count <= '0;
            kick       <= 1'b0;
        end else begin
            kick <= 1'b0;
            unique case (state)
                OFF:  state <= WAKE;

                WAKE: begin
                    if (wake_count == WAKE_LAST) begin
                        state <= RUN;
                        kick  <= 1'b1;
                    end else begin
                        wake_count <= wake_count + 1'b1;
                    end
                end

                RUN:  state <= RUN;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Oscillation watchdog
    // ------------------------------------------------------------------------

    // Two flops resynchronise osc before edge detection because the
    // comparator output is asynchronous to clk
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            osc_sync <= '0;
        else
            osc_sync <= {osc_sync[1:0], osc};
    end

    assign osc_rise = osc_sync[1] & ~osc_sync[2];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            watch_count <= '0;
            fault       <= 1'b0;
        end else if (!en) begin
            watch_count <= '0;
            fault       <= 1'b0;
        end else if (!go || osc_rise) begin
            watch_count <= '0;
        end else if (watch_count == WATCH_LAST) begin
            fault <= 1'b1;
        end else begin
            watch_count <= watch_count + 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Search decisions
    // ------------------------------------------------------------------------

    // kick is high in the first cycle of RUN, so a request held through
    // wake-up starts the search there. A new edge of cal restarts a search.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cal_last <= 1'b0;
        else
            cal_last <= cal;
    end

    assign start = go && cal && (kick || !cal_last);

    assign count_end = (search == MEASURE) && osc_rise &&
                       (edges == ((phase == TRIAL) ? TRIAL_LAST : FINAL_LAST));
    assign measured  = (cycles == COUNT_FULL) ? cycles : cycles + 1'b1;

    // A trial bit stays set while the tone is still too fast
    assign decided = (measured < 9'(TRIAL_TARGET)) ? trial : trial & ~(5'd1 << bit_index);

    assign lower_error = (lower_count > 9'(FINAL_TARGET)) ? {1'b0, lower_count} - 10'(FINAL_TARGET)
                                                          : 10'(FINAL_TARGET) - {1'b0, lower_count};
    assign upper_error = (measured > 9'(FINAL_TARGET)) ? {1'b0, measured} - 10'(FINAL_TARGET)
                                                       : 10'(FINAL_TARGET) - {1'b0, measured};

    // Code 31 has no upper neighbour, so a search that keeps every bit ends
    // there without the final pair. fault holds until en falls, so a search
    // requested after a trip ends at once on the default code.
    always_comb begin
        finish = 1'b0;
        result = trial;
        if (search != IDLE && fault) begin
            finish = 1'b1;
            result = 5'(DEFAULT_CODE);
        end else if (count_end && phase == TRIAL && bit_index == '0 && decided == CODE_TOP) begin
            finish = 1'b1;
            result = CODE_TOP;
        end else if (count_end && phase == UPPER) begin
            finish = 1'b1;
            result = (upper_error < lower_error) ? trial : trial - 1'b1;
        end
    end

    // Load, a new request and power-down all take precedence over a result
    assign store = en && finish && !load && !start;

    // ------------------------------------------------------------------------
    // Search sequence
    // ------------------------------------------------------------------------

    // A load during a search ends it without a result, so the host's write
    // stays in the kept register and done stays low
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            search      <= IDLE;
            phase       <= TRIAL;
            bit_index   <= '0;
            trial       <= 5'(DEFAULT_CODE);
            edges       <= '0;
            cycles      <= '0;
            lower_count <= '0;
            count       <= '0;
            done        <= 1'b0;
        end else if (!en) begin
            search      <= IDLE;
            done        <= 1'b0;
        end else if (load) begin
            search      <= IDLE;
        end else if (start) begin
            search      <= SETTLE;
            phase       <= TRIAL;
            bit_index   <= 3'd4;
            trial       <= 5'b10000;
            edges       <= '0;
            done        <= 1'b0;
        end else if (finish) begin
            search      <= IDLE;
            done        <= 1'b1;
            if (count_end)
                count   <= measured;
        end else begin
            cycles <= (cycles == COUNT_FULL) ? cycles : cycles + 1'b1;

            unique case (search)
                IDLE: ;

                SETTLE: begin
                    if (osc_rise) begin
                        if (edges == SETTLE_LAST) begin
                            search <= MEASURE;
                            edges  <= '0;
                            cycles <= '0;
                        end else begin
                            edges  <= edges + 1'b1;
                        end
                    end
                end

                MEASURE: begin
                    if (count_end) begin
                        count  <= measured;
                        search <= SETTLE;
                        edges  <= '0;
                        unique case (phase)
                            TRIAL: begin
                                if (bit_index == '0) begin
                                    phase <= LOWER;
                                    trial <= decided;
                                end else begin
                                    bit_index <= bit_index - 1'b1;
                                    trial     <= decided | (5'd1 << (bit_index - 1'b1));
                                end
                            end

                            LOWER: begin
                                phase       <= UPPER;
                                lower_count <= measured;
                                trial       <= trial + 1'b1;
                            end

                            default: ;
                        endcase
                    end else if (osc_rise) begin
                        edges <= edges + 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Trim code register
    // ------------------------------------------------------------------------

    // Only reset restores the default, so a stored code survives power-down
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            kept <= 5'(DEFAULT_CODE);
        else if (load)
            kept <= code_in;
        else if (store)
            kept <= result;
    end

endmodule
