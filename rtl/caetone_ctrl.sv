// ============================================================================
// caetone_ctrl.sv    Power-up sequencer, trim register and watchdog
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

    localparam int WAKE_CYCLES  = 30;
    localparam int WATCH_CYCLES = 64;

    localparam int WAKE_WIDTH   = $clog2(WAKE_CYCLES);
    localparam int WATCH_WIDTH  = $clog2(WATCH_CYCLES);

    localparam logic [WAKE_WIDTH-1:0]  WAKE_LAST  = WAKE_WIDTH'(WAKE_CYCLES - 1);
    localparam logic [WATCH_WIDTH-1:0] WATCH_LAST = WATCH_WIDTH'(WATCH_CYCLES - 1);

    // State bits double as go and pd_n to keep both outputs glitch-free
    typedef enum logic [1:0] {
        OFF  = 2'b00,
        WAKE = 2'b01,
        RUN  = 2'b11
    } state_t;

    state_t                 state;
    logic [WAKE_WIDTH-1:0]  wake_count;
    logic [WATCH_WIDTH-1:0] watch_count;
    logic [2:0]             osc_sync;
    logic                   osc_rise;

    assign pd_n = state[0];
    assign go   = state[1];

    // Search not built yet
    assign done  = 1'b0;
    assign count = '0;

    logic unused_cal;
    assign unused_cal = cal;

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
    // Trim code register
    // ------------------------------------------------------------------------

    // Only reset restores the default, so a stored code survives power-down
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= 5'(DEFAULT_CODE);
        else if (load)
            code <= code_in;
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

endmodule
