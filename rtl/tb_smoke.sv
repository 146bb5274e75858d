`timescale 1ns/10ps

module tb_smoke;

    logic clk = 1'b0;
    logic pd, rst_n;
    logic ready, wl_en, clamp, iso, weak_on, main_on, discharge;
    int failures = 0;

    wake_sequencer dut (.*);

    task automatic expect_outputs(input string label, input logic [6:0] want);
        logic [6:0] got;
        got = {ready, wl_en, clamp, iso, weak_on, main_on, discharge};
        if (got !== want) begin
            failures++;
            $display("FAIL %s at %0t: ready wl_en clamp iso weak main discharge = %b, expected %b",
                     label, $time, got, want);
        end
    endtask

    localparam logic [6:0] ACTIVE    = 7'b1100110;
    localparam logic [6:0] DRAIN     = 7'b0100110;
    localparam logic [6:0] CLAMPED   = 7'b0010110;
    localparam logic [6:0] ASLEEP    = 7'b0011001;
    localparam logic [6:0] WEAK_ONLY = 7'b0011100;
    localparam logic [6:0] WAKE      = 7'b0011110;

    // inputs change 2 to 3 ns after a rising edge, outputs are checked 1 ns after it
    task automatic check_after_edge(input string label, input logic [6:0] want);
        @(posedge clk);
        #1 expect_outputs(label, want);
    endtask

    always #5 clk = ~clk;

    // headers and discharge never on together once the gates settle
    always @(weak_on or main_on or discharge) begin
        #0.5;
        if (rst_n === 1'b1 && discharge === 1'b1 && (weak_on !== 1'b0 || main_on !== 1'b0)) begin
            failures++;
            $display("FAIL overlap at %0t: weak %b main %b discharge %b", $time, weak_on, main_on, discharge);
        end
    end

    task automatic enter_sleep();
        // N samples pd high with ready high, so that access is accepted
        #2 pd = 1'b1;
        @(posedge clk);
        if (ready !== 1'b1) begin
            failures++;
            $display("FAIL access at N not accepted at %0t", $time);
        end
        #1 expect_outputs("N", DRAIN);
        check_after_edge("N+1", CLAMPED);
        check_after_edge("N+2", ASLEEP);
        check_after_edge("asleep", ASLEEP);
    endtask

    task automatic wake_up();
        #2 pd = 1'b0;
        #0.5 expect_outputs("pd fall", WEAK_ONLY);
        check_after_edge("E1", WAKE);
        check_after_edge("E2", ACTIVE);
    endtask

    initial begin
        // reset from an unknown state, pd high and the clock not yet seen
        pd = 1'b1;
        rst_n = 1'b1;
        #3 rst_n = 1'b0;
        #1 expect_outputs("reset", ASLEEP);
        #3 rst_n = 1'b1;
        check_after_edge("after reset", ASLEEP);

        // normal wake
        wake_up();
        check_after_edge("active", ACTIVE);

        // normal sleep and wake
        enter_sleep();
        wake_up();

        // one-cycle pd pulse
        #2 pd = 1'b1;
        check_after_edge("pulse1 N", DRAIN);
        #1 pd = 1'b0;
        check_after_edge("pulse1 N+1", ACTIVE);
        check_after_edge("pulse1 after", ACTIVE);

        // two-cycle pd pulse
        #2 pd = 1'b1;
        check_after_edge("pulse2 N", DRAIN);
        check_after_edge("pulse2 N+1", CLAMPED);
        #1 pd = 1'b0;
        check_after_edge("pulse2 N+2", ACTIVE);
        check_after_edge("pulse2 after", ACTIVE);

        // pd pulse in sleep that no edge samples low
        enter_sleep();
        #2 pd = 1'b0;
        #0.5 expect_outputs("sleep glitch low", WEAK_ONLY);
        #1 pd = 1'b1;
        #0.5 expect_outputs("sleep glitch high", ASLEEP);
        check_after_edge("sleep glitch edge", ASLEEP);

        // pd rising again between E1 and E2
        #2 pd = 1'b0;
        check_after_edge("E1 then pd", WAKE);
        #1 pd = 1'b1;
        #0.5 expect_outputs("pd high after E1", WAKE);
        check_after_edge("E2 with pd high", ACTIVE);
        check_after_edge("N after E2", DRAIN);
        check_after_edge("N+1 after E2", CLAMPED);
        check_after_edge("N+2 after E2", ASLEEP);

        // reset in the middle of operation
        wake_up();
        #2 pd = 1'b1;
        rst_n = 1'b0;
        #1 expect_outputs("reset active pd high", ASLEEP);
        #2 rst_n = 1'b1;
        check_after_edge("after second reset", ASLEEP);

        if (failures == 0) $display("PASS");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
