// ============================================================================
// logic_reset.sv    Reset test of caetone_ctrl in Icarus
// ============================================================================
`timescale 1ns / 1ps

module logic_reset;

    localparam int HELD_EDGES = 4;

    logic       clk;
    logic       rst_n;
    logic       en;
    logic       cal;
    logic       load;
    logic [4:0] code_in;
    logic       osc;

    logic       pd_n;
    logic       go;
    logic       kick;
    logic [4:0] code;
    logic       done;
    logic       fault;
    logic [8:0] count;

    caetone_ctrl dut (.*);

    task automatic report(input string name);
        $display("outputs %s pd_n=%b go=%b kick=%b code=%b done=%b fault=%b count=%b",
                 name, pd_n, go, kick, code, done, fault, count);
    endtask

    // Clock runs unknown data into every flop before reset
    initial begin
        clk     = 1'b0;
        rst_n   = 1'b1;
        en      = 1'bx;
        cal     = 1'bx;
        load    = 1'bx;
        code_in = 'x;
        osc     = 1'bx;

        repeat (3) begin
            #25 clk = 1'b1;
            #25 clk = 1'b0;
        end

        // Reset lands between clock edges to show that it needs no clock
        #10 rst_n = 1'b0;
        #1  report("reset");

        // Data inputs stay unknown or toggle while reset is held
        for (int edge_index = 1; edge_index <= HELD_EDGES; edge_index++) begin
            #14 clk = 1'b1;
            en   = edge_index[0];
            cal  = 1'bx;
            load = ~edge_index[0];
            osc  = edge_index[1];
            #1  report($sformatf("edge%0d", edge_index));
            #25 clk = 1'b0;
            #10;
        end

        $display("finished");
        $finish;
    end

endmodule
