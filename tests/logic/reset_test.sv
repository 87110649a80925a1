`timescale 1ns / 1ps

module reset_test;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [4:0]  phase = 5'bx;
    logic        early = 1'bx;
    logic        above = 1'bx;
    logic        below = 1'bx;
    logic [1:0]  addr = 2'd0;
    logic [15:0] wdata = 16'd0;
    logic        we = 1'b0;

    logic [15:0] rdata;
    logic [4:0]  band, trim;
    logic [1:0]  ratio;
    logic        cal, div_rst, bias_en, loop_en, sel_lo, sel_mid, sel_hi;
    logic        lock, lost, cal_fail;
    logic [3:0]  state;

    sigwren_logic dut (.*);

    always #1.6 clk = ~clk;

    // every output bit of the block, the read bus at each address
    function automatic int unknown_bits();
        logic [25:0] pins;
        int count = 0;
        pins = {band, trim, ratio, cal, div_rst, bias_en, loop_en, sel_lo, sel_mid, sel_hi,
                lock, lost, cal_fail, state};
        for (int position = 0; position < $bits(pins); position++)
            if (pins[position] !== 1'b0 && pins[position] !== 1'b1)
                count++;
        for (int position = 0; position < $bits(rdata); position++)
            if (rdata[position] !== 1'b0 && rdata[position] !== 1'b1)
                count++;
        return count;
    endfunction

    int worst = 0;

    // worst count over the four read addresses
    task automatic sweep_addresses();
        int unknowns;
        for (int address = 0; address < 4; address++) begin
            addr = address;
            #0.1;
            unknowns = unknown_bits();
            if (unknowns > worst)
                worst = unknowns;
        end
        addr = 2'd0;
    endtask

    // the analog pins are unknown until the ring, the divider and the comparators run, so phase,
    // early, above and below stay x through reset and the first cycles after it
    initial begin
        repeat (3) @(posedge clk);
        #0.5;
        sweep_addresses();

        @(negedge clk);
        rst_n = 1'b1;
        repeat (2) begin
            @(negedge clk);
            sweep_addresses();
        end

        $display("reset_unknowns = %0d", worst);
        $finish;
    end

endmodule
