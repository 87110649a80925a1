`timescale 1ps/1ps

// The transistor loop bench holds the codes, loop_en and presets itself and closes the loop at a chosen
// reference edge, so the sequencer's waits are cut to reach WATCH a few cycles after that edge. The lock
// detector keeps its product settings, except that a warm start begins its run of good cycles one short of
// lock, for a run that starts at the lock point.
module loop_logic #(
    parameter int BAND         = 16,
    parameter int TRIM         = 16,
    parameter int CLOSE_CYCLES = 1,
    parameter int RELEASE_PS   = 100,
    parameter bit WARM         = 1'b0
) (
    input  logic [8:0] pins,
    output logic [7:0] status
);

    localparam logic [1:0] ADDR_CTRL   = 2'd0;
    localparam logic [1:0] ADDR_BAND   = 2'd1;
    localparam logic [1:0] ADDR_TRIM   = 2'd2;
    localparam logic [1:0] ADDR_STATUS = 2'd3;

    // ratio 16 with band and trim override
    localparam logic [15:0] CTRL_WORD = 16'h000d;

    logic        clk, early, above, below;
    logic [4:0]  phase;
    logic        rst_n;
    logic [1:0]  writes;
    logic [1:0]  addr;
    logic [15:0] wdata;
    logic        we;
    logic [15:0] rdata;

    assign clk = pins[8];
    assign early = pins[7];
    assign above = pins[6];
    assign below = pins[5];
    assign phase = pins[4:0];
    assign status = rdata[7:0];

    // power-on reset, released ahead of the first reference edge
    initial begin
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #(RELEASE_PS - 1) rst_n = 1'b1;
    end

    // warm start
    // The run counter is forced while WATCH judges its first cycle and released before the next edge,
    // so one good cycle takes the sequencer to LOCKED by its own transition.
    initial if (WARM) begin
        wait (logic_core.state == 4'd6);
        force logic_core.run = 6'(logic_core.LOCK_RUN - 1);
        @(negedge clk);
        release logic_core.run;
    end

    // register writes on the first three edges, then STATUS is read
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            writes <= '0;
        end else if (writes != 2'd3) begin
            writes <= writes + 2'd1;
        end
    end

    always_comb begin
        we = 1'b1;
        case (writes)
            2'd0: begin addr = ADDR_CTRL; wdata = CTRL_WORD; end
            2'd1: begin addr = ADDR_BAND; wdata = 16'(BAND); end
            2'd2: begin addr = ADDR_TRIM; wdata = 16'(TRIM); end
            default: begin addr = ADDR_STATUS; wdata = '0; we = 1'b0; end
        endcase
    end

    sigwren_logic #(
        .BIAS_CYCLES(1),
        .PRESET_CYCLES(2),
        .CLOSE_CYCLES(CLOSE_CYCLES)
    ) logic_core (
        .clk(clk),
        .rst_n(rst_n),
        .phase(phase),
        .early(early),
        .above(above),
        .below(below),
        .addr(addr),
        .wdata(wdata),
        .we(we),
        .rdata(rdata),
        .band(),
        .trim(),
        .ratio(),
        .cal(),
        .div_rst(),
        .bias_en(),
        .loop_en(),
        .sel_lo(),
        .sel_mid(),
        .sel_hi(),
        .lock(),
        .lost(),
        .cal_fail(),
        .state()
    );

endmodule
