`timescale 1ns/10ps

module tb_sequencer_reset;

    localparam int COUNT = 4;
    localparam int PRINT_LIMIT = 40;

    // {ready, wl_en, clamp, iso, weak_on, main_on, discharge} from the sleep and wake table
    localparam logic [6:0] AWAKE    = 7'b1100110;
    localparam logic [6:0] ASLEEP   = 7'b0011001;
    localparam logic [6:0] RELEASED = 7'b0011100;
    localparam logic [6:0] WAKING   = 7'b0011110;

    // Every copy starts with its flops unknown. clk and pd take their values
    // with no event at time 0, so no copy sees a clock edge before 100 ns.
    logic [COUNT-1:0] clk = 4'b1100;
    logic [COUNT-1:0] pd = 4'b0101;
    logic [COUNT-1:0] rst_n;
    wire [7*COUNT-1:0] flat;
    logic [COUNT-1:0] armed = '0;
    string names[COUNT] = '{"pd high, clock low, reset from time 0", "pd low, clock low, reset from time 0",
                             "pd high, clock high, reset at 10 ns", "pd low, clock high, reset unknown until 10 ns"};

    for (genvar i = 0; i < COUNT; i++) begin : copies
        wake_sequencer dut (
            .clk(clk[i]), .pd(pd[i]), .rst_n(rst_n[i]),
            .ready(flat[7*i+6]), .wl_en(flat[7*i+5]), .clamp(flat[7*i+4]), .iso(flat[7*i+3]),
            .weak_on(flat[7*i+2]), .main_on(flat[7*i+1]), .discharge(flat[7*i])
        );

        // no unknown output at any time once reset is asserted
        always @(flat[7*i+6 -: 7] or armed[i])
            if (armed[i] && unknown(flat[7*i+6 -: 7]))
                fail(i, $sformatf("output %b", flat[7*i+6 -: 7]));
    end

    int checks = 0;
    int failures = 0;

    function automatic logic [6:0] outputs(input int i);
        outputs = flat[7*i+6 -: 7];
    endfunction

    function automatic void fail(input int i, input string message);
        failures++;
        if (failures <= PRINT_LIMIT) $display("FAIL [%s] at %0.2f ns: %s", names[i], $realtime, message);
    endfunction

    // Icarus 13 gives $isunknown of a function result as 1, so unknowns are
    // found by reduction instead
    function automatic logic unknown(input logic [6:0] value);
        unknown = (^value) === 1'bx;
    endfunction

    function automatic void expect_state(input int i, input string label, input logic [6:0] want);
        logic [6:0] state;
        state = outputs(i);
        checks++;
        if (unknown(state))
            fail(i, $sformatf("%s, unknown output %b", label, state));
        else if (state !== want)
            fail(i, $sformatf("%s, outputs %b where the table gives %b", label, state, want));
    endfunction

    function automatic void expect_all(input string label);
        for (int i = 0; i < COUNT; i++) expect_state(i, label, pd[i] ? ASLEEP : RELEASED);
    endfunction

    initial begin
        logic [6:0] state;

        rst_n = 4'bx100;

        // the flops must start unknown, or the test shows nothing
        #5;
        for (int i = 2; i < COUNT; i++) begin
            state = outputs(i);
            checks++;
            if (!unknown(state[6]) || !unknown(state[5]) || !unknown(state[3]) || !unknown(state[1]))
                fail(i, $sformatf("flops known before reset, outputs %b", state));
        end
        armed[1:0] = 2'b11;

        #5 rst_n[3:2] = 2'b00;
        #0.05 armed[3:2] = 2'b11;

        // under reset, clock stopped
        #4.95 expect_all("under reset");
        #4.9 expect_all("end of reset");

        // released, clock still stopped
        #0.1 rst_n = '1;
        #0.1 expect_all("reset released");
        #40 expect_all("40 ns after release");

        // pd moved both ways with no clock
        #10 pd = ~pd;
        #0.1 expect_all("pd moved");
        #10 pd = ~pd;
        #0.1 expect_all("pd moved back");

        // clock started, both copies with a high clock fall first
        #20 clk = '0;
        #0.1 expect_all("clock low");
        for (int edge_count = 1; edge_count <= 6; edge_count++) begin
            #4.9 clk = '1;
            #0.1;
            for (int i = 0; i < COUNT; i++)
                if (pd[i])
                    expect_state(i, $sformatf("rise %0d", edge_count), ASLEEP);
                else
                    expect_state(i, $sformatf("rise %0d", edge_count),
                                 edge_count == 1 ? WAKING : AWAKE);
            #4.9 clk = '0;
            #0.1;
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
