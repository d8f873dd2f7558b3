// midlife_sram control logic
`timescale 1ns/1ps

module midlife_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic        swe,
    input  logic        poll,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic        sdin,
    input  logic        sout,
    output logic [3:0]  row,
    output logic        acc,
    output logic        rd,
    output logic        wr,
    output logic        swr,
    output logic [16:0] wdata,
    output logic        collapse,
    output logic        reset,
    output logic        busy,
    output logic [15:0] trip
);

    // Poll edges, counted from the edge that samples poll
    localparam logic [4:0] RELEASE_EDGE = 5'd1;
    localparam logic [4:0] FIRST_READ   = 5'd2;
    localparam logic [4:0] LAST_READ    = 5'd17;
    localparam logic [4:0] FIRST_TAKE   = 5'd3;
    localparam logic [4:0] LAST_TAKE    = 5'd18;

    logic [4:0] edge_count;
    logic       acc_clock;
    logic       start_access;
    logic       poll_read;
    logic [4:0] read_row;
    logic [4:0] take_row;

    assign poll_read = busy && edge_count >= FIRST_READ && edge_count <= LAST_READ;
    assign start_access = busy ? poll_read : (ce && !poll);
    assign read_row = edge_count - FIRST_READ;
    assign take_row = edge_count - FIRST_TAKE;

    // Access registers and poll sequencer
    // Reset leaves the sequencer collapsed at edge 0 of a poll, so a full poll runs
    // after every reset. At power-on VDD_S follows VDD with no defined edge, and an
    // aged sensor below its trip shift can settle tripped and stop ageing.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            row        <= '0;
            rd         <= 1'b0;
            wr         <= 1'b0;
            swr        <= 1'b0;
            wdata      <= '0;
            collapse   <= 1'b1;
            reset      <= 1'b1;
            busy       <= 1'b1;
            trip       <= '0;
            edge_count <= '0;
        end else if (busy) begin
            edge_count <= edge_count + 5'd1;
            if (edge_count == RELEASE_EDGE) begin
                collapse <= 1'b0;
                reset    <= 1'b0;
            end
            if (poll_read) begin
                row <= read_row[3:0];
                rd  <= 1'b1;
                wr  <= 1'b0;
            end
            if (edge_count >= FIRST_TAKE && edge_count <= LAST_TAKE)
                trip[take_row[3:0]] <= sout;
            if (edge_count == LAST_TAKE) begin
                busy <= 1'b0;
                rd   <= 1'b0;
            end
        end else if (poll) begin
            busy       <= 1'b1;
            collapse   <= 1'b1;
            reset      <= 1'b1;
            rd         <= 1'b0;
            wr         <= 1'b0;
            swr        <= 1'b0;
            edge_count <= RELEASE_EDGE;
        end else if (ce) begin
            row   <= addr;
            wdata <= {sdin, din};
            wr    <= we;
            rd    <= !we;
            swr   <= we && swe;
        end else begin
            rd  <= 1'b0;
            wr  <= 1'b0;
            swr <= 1'b0;
        end
    end

    // Access strobe, high for the first half of an access cycle
    // CLK is gated by the kit's clock gate, whose latch holds the request while
    // CLK is high, so acc follows CLK through the gate without a glitch. RST_N
    // forces acc low at once, as its flops force the other array outputs.
`ifdef SYNTHESIS
    sg13g2_lgcp_1 acc_gate (.CLK(clk), .GATE(start_access), .GCLK(acc_clock));
`else
    logic acc_enable;

    always_latch begin
        if (!clk)
            acc_enable <= start_access;
    end

    assign acc_clock = clk && acc_enable;
`endif

    assign acc = acc_clock && rst_n;

endmodule
