// midlife_ctrl self-checking testbench
`timescale 1ns/1ps

module midlife_ctrl_tb;

    localparam int POLL_EDGES = 19;
    localparam logic [15:0] FIRST_PATTERN  = 16'hB2D4;
    localparam logic [15:0] SECOND_PATTERN = 16'h4D2B;
    localparam logic [15:0] POWERUP_PATTERN = 16'h6E19;
    localparam int RANDOM_CYCLES = 600;

    logic        clk = 1'b0;
    logic        rst_n;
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

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;

    // Sensor column stand-in
    // After the falling edge of a read cycle, sout shows the bit of the row
    // read. Otherwise it shows the inverse, so a sample taken one cycle off
    // reads the wrong value.
    logic [15:0] pattern = '0;

    always @(negedge clk) begin
        #1 sout = rd ? pattern[row] : !pattern[row];
    end

    // Reference model, updated at the clock edges
    logic [3:0]  m_row;
    logic        m_acc;
    logic        m_rd;
    logic        m_wr;
    logic        m_swr;
    logic [16:0] m_wdata;
    logic        m_collapse;
    logic        m_reset;
    logic        m_busy;
    logic [15:0] m_trip;
    int          m_edge;

    task automatic model_clear();
        m_row = '0;
        m_acc = 1'b0;
        m_rd = 1'b0;
        m_wr = 1'b0;
        m_swr = 1'b0;
        m_wdata = '0;
        m_collapse = 1'b1;
        m_reset = 1'b1;
        m_busy = 1'b1;
        m_trip = '0;
        m_edge = 0;
    endtask

    task automatic model_rise();
        if (m_busy) begin
            if (m_edge == 1) begin
                m_collapse = 1'b0;
                m_reset = 1'b0;
            end
            if (m_edge >= 3 && m_edge <= 18)
                m_trip[m_edge - 3] = sout;
            if (m_edge >= 2 && m_edge <= 17) begin
                m_row = 4'(m_edge - 2);
                m_rd = 1'b1;
                m_wr = 1'b0;
                m_acc = 1'b1;
            end
            if (m_edge == 18) begin
                m_busy = 1'b0;
                m_rd = 1'b0;
            end
            m_edge++;
        end else if (poll) begin
            m_busy = 1'b1;
            m_collapse = 1'b1;
            m_reset = 1'b1;
            m_rd = 1'b0;
            m_wr = 1'b0;
            m_swr = 1'b0;
            m_edge = 1;
        end else if (ce) begin
            m_row = addr;
            m_wdata = {sdin, din};
            m_wr = we;
            m_rd = !we;
            m_swr = we && swe;
            m_acc = 1'b1;
        end else begin
            m_rd = 1'b0;
            m_wr = 1'b0;
            m_swr = 1'b0;
        end
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            model_clear();
        else
            model_rise();
    end

    always @(negedge clk) m_acc = 1'b0;

    // Checks
    task automatic fail(string what, logic [31:0] got, logic [31:0] want);
        failures++;
        $display("FAIL at %0t: %s is %h, expected %h", $time, what, got, want);
    endtask

    task automatic expect_value(string what, logic [31:0] got, logic [31:0] want);
        checks++;
        if (got !== want)
            fail(what, got, want);
    endtask

    task automatic check_known();
        checks++;
        if (^{row, acc, rd, wr, swr, wdata, collapse, reset, busy, trip} === 1'bx) begin
            unknown_outputs++;
            $display("FAIL at %0t: unknown output row=%b acc=%b rd=%b wr=%b swr=%b wdata=%b collapse=%b reset=%b busy=%b trip=%b",
                     $time, row, acc, rd, wr, swr, wdata, collapse, reset, busy, trip);
        end
    endtask

    task automatic check_model();
        check_known();
        expect_value("row", 32'(row), 32'(m_row));
        expect_value("acc", 32'(acc), 32'(m_acc));
        expect_value("rd", 32'(rd), 32'(m_rd));
        expect_value("wr", 32'(wr), 32'(m_wr));
        expect_value("swr", 32'(swr), 32'(m_swr));
        expect_value("wdata", 32'(wdata), 32'(m_wdata));
        expect_value("collapse", 32'(collapse), 32'(m_collapse));
        expect_value("reset", 32'(reset), 32'(m_reset));
        expect_value("busy", 32'(busy), 32'(m_busy));
        expect_value("trip", 32'(trip), 32'(m_trip));
    endtask

    // Compare with the model shortly after every edge once reset is released
    logic compare = 1'b0;

    always @(posedge clk) if (compare) #1 check_model();
    always @(negedge clk) if (compare) #1 check_model();

    // Stimulus helpers
    // Inputs change 2 ns after the falling edge and hold through the rising
    // edge. The strobe must be low after every falling edge, so it is checked
    // here before the inputs change.
    task automatic drive(logic ce_in, logic we_in, logic [3:0] addr_in, logic [15:0] din_in,
                         logic sdin_in, logic swe_in, logic poll_in);
        @(negedge clk);
        #1;
        expect_value("acc after the falling edge", 32'(acc), 0);
        #1;
        ce = ce_in;
        we = we_in;
        addr = addr_in;
        din = din_in;
        sdin = sdin_in;
        swe = swe_in;
        poll = poll_in;
    endtask

    task automatic idle();
        drive(1'b0, 1'b0, 4'h0, 16'h0000, 1'b0, 1'b0, 1'b0);
    endtask

    // Wait for the next rising edge and look 1 ns after it
    task automatic after_rise();
        @(posedge clk);
        #1;
    endtask

    // Run one poll and count the edges until a register sees the result. Without
    // a request, edge 0 is the first edge after a reset release.
    task automatic run_poll(logic [15:0] sensors, logic [15:0] previous, logic requested,
                            output int edges);
        logic [15:0] want;
        pattern = sensors;
        want = previous;

        // edge 0, with a write requested at the same edge
        drive(1'b1, 1'b1, 4'h9, 16'h1234, 1'b1, 1'b1, requested);
        after_rise();
        expect_value("busy at edge 0", 32'(busy), 1);
        expect_value("collapse at edge 0", 32'(collapse), 1);
        expect_value("reset at edge 0", 32'(reset), 1);
        expect_value("rd at edge 0", 32'(rd), 0);
        expect_value("wr at edge 0", 32'(wr), 0);
        expect_value("swr at edge 0", 32'(swr), 0);
        expect_value("acc at edge 0", 32'(acc), 0);

        // edge 1, with ce, we and poll still asserted
        drive(1'b1, 1'b1, 4'h3, 16'hFFFF, 1'b0, 1'b1, 1'b1);
        after_rise();
        expect_value("busy at edge 1", 32'(busy), 1);
        expect_value("collapse at edge 1", 32'(collapse), 0);
        expect_value("reset at edge 1", 32'(reset), 0);
        expect_value("rd at edge 1", 32'(rd), 0);
        expect_value("acc at edge 1", 32'(acc), 0);

        // edges 2 to 18, accesses requested all along
        for (int e = 2; e <= 18; e++) begin
            drive(1'b1, e[0], 4'(e * 7), 16'(e * 16'h1111), e[1], 1'b1, e[2]);
            after_rise();
            if (e >= 3)
                want[e - 3] = sensors[e - 3];
            expect_value($sformatf("busy at edge %0d", e), 32'(busy), e < 18);
            expect_value($sformatf("rd at edge %0d", e), 32'(rd), e < 18);
            expect_value($sformatf("wr at edge %0d", e), 32'(wr), 0);
            expect_value($sformatf("swr at edge %0d", e), 32'(swr), 0);
            expect_value($sformatf("acc at edge %0d", e), 32'(acc), e < 18);
            expect_value($sformatf("row at edge %0d", e), 32'(row), e < 18 ? e - 2 : 15);
            expect_value($sformatf("trip at edge %0d", e), 32'(trip), 32'(want));
            expect_value($sformatf("wdata at edge %0d", e), 32'(wdata), 32'(m_wdata));
            expect_value($sformatf("collapse at edge %0d", e), 32'(collapse), 0);
            expect_value($sformatf("reset at edge %0d", e), 32'(reset), 0);
        end

        // find the first edge that samples busy low
        edges = 18;
        idle();
        do begin
            @(posedge clk);
            edges++;
        end while (busy !== 1'b0 && edges < 40);
        expect_value("trip when busy is seen low", 32'(trip), 32'(sensors));
    endtask

    // Present an access together with POLL and check that only the poll starts
    task automatic access_with_poll(logic we_in, logic [3:0] addr_in, logic [15:0] din_in);
        logic [3:0]  row_before;
        logic [16:0] wdata_before;
        row_before = row;
        wdata_before = wdata;
        drive(1'b1, we_in, addr_in, din_in, 1'b1, 1'b1, 1'b1);
        after_rise();
        expect_value("busy", 32'(busy), 1);
        expect_value("collapse", 32'(collapse), 1);
        expect_value("wr", 32'(wr), 0);
        expect_value("swr", 32'(swr), 0);
        expect_value("rd", 32'(rd), 0);
        expect_value("acc", 32'(acc), 0);
        expect_value("row", 32'(row), 32'(row_before));
        expect_value("wdata", 32'(wdata), 32'(wdata_before));

        // look again in the middle of the high phase, where a strobe would be
        #2;
        expect_value("acc in the high phase", 32'(acc), 0);
        expect_value("wr in the high phase", 32'(wr), 0);
        expect_value("rd in the high phase", 32'(rd), 0);

        // let the poll finish
        idle();
        repeat (17) after_rise();
        expect_value("busy at edge 17", 32'(busy), 1);
        after_rise();
        expect_value("busy at edge 18", 32'(busy), 0);
        expect_value("trip after the poll", 32'(trip), 32'(pattern));
        expect_value("wdata after the poll", 32'(wdata), 32'(wdata_before));
    endtask

    int edges;
    int seed = 20417;

    initial begin
        void'($urandom(seed));
        $timeformat(-9, 1, " ns", 0);

        $display("checking reset");
        rst_n = 1'b0;
        #3;
        check_known();
        expect_value("access outputs in reset", 32'({row, acc, rd, wr, swr}), 0);
        expect_value("poll outputs in reset", 32'({collapse, reset, busy}), 3'b111);
        expect_value("wdata in reset", 32'(wdata), 0);
        expect_value("trip in reset", 32'(trip), 0);
        repeat (2) @(posedge clk);
        #1;
        check_known();
        expect_value("poll outputs at an edge in reset", 32'({collapse, reset, busy}), 3'b111);
        #2 rst_n = 1'b1;
        compare = 1'b1;

        $display("checking the poll after reset, with accesses requested during it");
        run_poll(POWERUP_PATTERN, 16'h0000, 1'b0, edges);
        expect_value("poll edges after reset", edges, POLL_EDGES);
        expect_value("wdata after the poll after reset", 32'(wdata), 0);

        $display("checking a write with the sensor column");
        drive(1'b1, 1'b1, 4'h5, 16'hA5C3, 1'b1, 1'b1, 1'b0);
        after_rise();
        expect_value("row", 32'(row), 5);
        expect_value("wdata", 32'(wdata), 32'h1A5C3);
        expect_value("wr", 32'(wr), 1);
        expect_value("rd", 32'(rd), 0);
        expect_value("swr", 32'(swr), 1);
        expect_value("acc", 32'(acc), 1);
        #6;
        expect_value("acc after the falling edge", 32'(acc), 0);
        expect_value("wr after the falling edge", 32'(wr), 1);

        $display("checking a write without the sensor column");
        drive(1'b1, 1'b1, 4'hC, 16'h0F1E, 1'b0, 1'b0, 1'b0);
        after_rise();
        expect_value("row", 32'(row), 4'hC);
        expect_value("wdata", 32'(wdata), 32'h00F1E);
        expect_value("wr", 32'(wr), 1);
        expect_value("swr", 32'(swr), 0);

        $display("checking a read");
        drive(1'b1, 1'b0, 4'hA, 16'h7777, 1'b1, 1'b1, 1'b0);
        after_rise();
        expect_value("row", 32'(row), 4'hA);
        expect_value("rd", 32'(rd), 1);
        expect_value("wr", 32'(wr), 0);
        expect_value("swr", 32'(swr), 0);
        expect_value("acc", 32'(acc), 1);
        expect_value("wdata loaded by a read", 32'(wdata), 32'h17777);

        $display("checking an idle cycle");
        idle();
        after_rise();
        expect_value("rd", 32'(rd), 0);
        expect_value("wr", 32'(wr), 0);
        expect_value("acc", 32'(acc), 0);
        expect_value("row held", 32'(row), 4'hA);
        expect_value("wdata held", 32'(wdata), 32'h17777);

        $display("checking a poll with accesses and polls requested during it");
        run_poll(FIRST_PATTERN, POWERUP_PATTERN, 1'b1, edges);
        expect_value("poll edges", edges, POLL_EDGES);
        expect_value("wdata after the poll", 32'(wdata), 32'h17777);

        $display("checking an access at the first edge after a poll");
        drive(1'b1, 1'b1, 4'h6, 16'h5A5A, 1'b0, 1'b0, 1'b0);
        after_rise();
        expect_value("row", 32'(row), 6);
        expect_value("wr", 32'(wr), 1);
        expect_value("trip held", 32'(trip), 32'(FIRST_PATTERN));

        $display("checking a second poll against the first result");
        run_poll(SECOND_PATTERN, FIRST_PATTERN, 1'b1, edges);
        expect_value("poll edges", edges, POLL_EDGES);

        $display("checking a poll started right after a poll");
        pattern = FIRST_PATTERN;
        drive(1'b0, 1'b0, 4'h0, 16'h0000, 1'b0, 1'b0, 1'b1);
        repeat (19) after_rise();
        drive(1'b0, 1'b0, 4'h0, 16'h0000, 1'b0, 1'b0, 1'b1);
        after_rise();
        expect_value("busy at the new edge 0", 32'(busy), 1);
        expect_value("collapse at the new edge 0", 32'(collapse), 1);
        expect_value("trip kept", 32'(trip), 32'(FIRST_PATTERN));
        idle();
        repeat (18) after_rise();
        expect_value("busy after the repeated poll", 32'(busy), 0);

        $display("checking an asynchronous reset during a poll");
        pattern = SECOND_PATTERN;
        drive(1'b0, 1'b0, 4'h0, 16'h0000, 1'b0, 1'b0, 1'b1);
        idle();
        repeat (7) @(posedge clk);
        #2 rst_n = 1'b0;
        #1;
        check_known();
        expect_value("access outputs after reset", 32'({row, acc, rd, wr, swr}), 0);
        expect_value("poll outputs after reset", 32'({collapse, reset, busy}), 3'b111);
        expect_value("wdata after reset", 32'(wdata), 0);
        expect_value("trip after reset", 32'(trip), 0);
        @(posedge clk);
        #3 rst_n = 1'b1;
        run_poll(FIRST_PATTERN, 16'h0000, 1'b0, edges);
        expect_value("poll edges after reset", edges, POLL_EDGES);
        drive(1'b1, 1'b0, 4'h2, 16'h0000, 1'b0, 1'b0, 1'b0);
        after_rise();
        expect_value("rd after the poll after reset", 32'(rd), 1);
        expect_value("row after the poll after reset", 32'(row), 2);
        expect_value("busy after the poll after reset", 32'(busy), 0);

        $display("checking a write presented with POLL at one edge");
        pattern = SECOND_PATTERN;
        access_with_poll(1'b1, 4'hE, 16'h3C5A);

        $display("checking a read presented with POLL at one edge");
        pattern = POWERUP_PATTERN;
        access_with_poll(1'b0, 4'h1, 16'h0000);

        $display("checking %0d random cycles against the model", RANDOM_CYCLES);
        for (int i = 0; i < RANDOM_CYCLES; i++) begin
            if (i % 64 == 0)
                pattern = 16'($urandom);
            drive($urandom_range(0, 3) != 0, $urandom_range(0, 1), 4'($urandom), 16'($urandom),
                  $urandom_range(0, 1), $urandom_range(0, 1), $urandom_range(0, 40) == 0);
        end
        idle();
        repeat (20) after_rise();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures == 0 && unknown_outputs == 0 && checks > 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end

    // Stop a hung run
    initial begin
        #100000;
        $display("FAIL: the testbench did not finish");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
