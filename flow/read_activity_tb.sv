// Back-to-back reads for the logic's power
`timescale 1ns/1ps

module read_activity_tb;

    localparam int READS = 32;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic        swe = 1'b0;
    logic        poll = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] din = '0;
    logic        sdin = 1'b0;
    logic        sout = 1'b0;
    logic [3:0]  row;
    logic        acc;
    logic        rd;
    logic        wr;
    logic        swr;
    logic [16:0] wdata;
    logic        collapse;
    logic        reset;
    logic        busy;
    logic [15:0] trip;

    midlife_ctrl dut (.*);

    // 100 MHz clock, rising edges at 5, 15, 25 ns
    always #5 clk = !clk;

    // Sensor bit after each falling edge, tripped on even rows as in the macro testbench
    always @(negedge clk) #1 sout = !row[0];

    initial begin
        // release reset and wait for the poll that follows it
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        wait (busy === 1'b0);

        // change inputs at the falling edge, as the macro testbench does
        @(negedge clk);
        ce = 1'b1;
        we = 1'b0;
        addr = 4'd0;

        // dump exactly READS cycles, from one rising edge to the rising edge READS later
        @(posedge clk);
        $dumpfile("reads.vcd");
        $dumpvars(0, dut);
        for (int k = 1; k <= READS; k++) begin
            @(negedge clk);
            addr = 4'(k);
        end
        @(posedge clk);
        $display("reads = %0d", READS);
        $finish;
    end

endmodule
