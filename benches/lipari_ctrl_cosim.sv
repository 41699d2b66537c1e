`timescale 1ps / 1ps

// The ngspice bridge maps the first node of each port onto its most significant bit and
// carries at most 32 bits a port, so the pins are packed in the order of the netlist.
module lipari_ctrl_cosim (
    input  logic [5:0]  control,
    input  logic [26:0] state,
    output logic [8:0]  enables,
    output logic [17:0] result
);

    logic        clk, rst_n, tm, en, busy, eoc, half;
    logic [15:0] d;
    logic [9:0]  q;
    logic        arm, fe_arm, hold, read, arb_rst, ring_rst, cnt_rst, tm_gate, abort;
    logic [9:0]  coarse;
    logic [4:0]  fine;
    logic        valid, overflow, error;

    assign {clk, rst_n, tm, en, busy, eoc} = control;
    assign {d, q, half} = state;
    assign enables = {arm, fe_arm, hold, read, arb_rst, ring_rst, cnt_rst, tm_gate, abort};
    assign result = {valid, overflow, error, coarse, fine};

    lipari_ctrl ctrl (.*);

    // one line a code, kept apart from the name = number figures
    logic tested = 1'b0;

    always @(posedge clk) begin
        if (tm_gate) tested <= 1'b1;
        if (valid) begin
            $display("lipari_code %0d %0d %0d %0d %0d %0d", $time, coarse, fine, overflow, error, tested);
            $fflush();
            tested <= 1'b0;
        end
    end

endmodule
