`timescale 1ns / 1ps
module tb_lockdet;
  logic clk = 1'b0, rst_n = 1'b1;
  logic clear = 0, decide = 0, late = 0, count_start = 0, count_end = 0, count_ok = 0, fine_ok = 1;
  logic warm_arm = 0, warm_ok = 0, fall = 0, walking = 0;
  logic [5:0] run_limit = 6'd8, probe_span = 6'd0;
  wire  lock, probe, alarm;
  wire  captured = dut.captured;
  int   alarms = 0, probes = 0;

  posring_lockdet dut (
      .clk(clk), .rst_n(rst_n), .clear(clear), .decide(decide), .late(late),
      .count_start(count_start), .count_end(count_end), .count_ok(count_ok), .fine_ok(fine_ok),
      .warm_arm(warm_arm), .warm_ok(warm_ok), .fall(fall), .run_limit(run_limit), .probe_span(probe_span),
      .walking(walking), .lock(lock), .probe(probe), .alarm(alarm));

  always #20 clk = ~clk;

  int checks = 0, fails = 0;

  task automatic expect_eq(input string what, input int got, input int want);
    checks++;
    if (got != want) begin
      fails++;
      $display("tb_lockdet: FAIL %s: %0d, expected %0d", what, got, want);
    end
  endtask

  task automatic tick(input bit d, input bit l);
    decide = d; late = l;
    // the flags stand for an early decision
    #1 alarms += alarm && !late;
    probes += probe && !late;
    @(posedge clk) #1;
    decide = 0; clear = 0; count_start = 0; count_end = 0; warm_arm = 0; fall = 0;
  endtask

  task automatic count_result(input bit ok);
    count_start = 1; count_end = 1; count_ok = ok;
    tick(0, 0);
  endtask

  // cleared, then cold LOCK by a good count after alternating decisions, RUN_LIMIT 12
  task automatic cold_lock(input logic [5:0] span, input string what);
    clear = 1; tick(0, 0);
    run_limit = 6'd12;
    probe_span = span;
    count_result(0);
    for (int i = 0; i < 8; i++) tick(1, i % 2);
    count_result(1);
    expect_eq(what, lock, 1);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #50 rst_n = 1'b1;
    @(posedge clk) #1;

    // cold: alternating decisions, a good count
    count_result(0);
    for (int i = 0; i < 20; i++) tick(1, i % 2);
    expect_eq("no LOCK before a count", lock, 0);
    count_result(1);
    expect_eq("cold LOCK on 128N +- 1", lock, 1);

    // a long run does not drop LOCK by itself, but blocks a cold LOCK
    for (int i = 0; i < 12; i++) tick(1, 1);
    expect_eq("LOCK holds through a long run", lock, 1);
    count_result(0);
    expect_eq("LOCK falls on a count miss", lock, 0);
    for (int i = 0; i < 9; i++) tick(1, 0);
    count_result(1);
    expect_eq("no cold LOCK after a run of 9", lock, 0);
    for (int i = 0; i < 8; i++) tick(1, i < 8);
    tick(1, 0);
    count_result(1);
    expect_eq("cold LOCK after runs of 8 at most", lock, 1);

    // fine word outside its window
    clear = 1; tick(0, 0);
    expect_eq("clear drops LOCK", lock, 0);
    fine_ok = 0;
    count_result(0);
    for (int i = 0; i < 8; i++) tick(1, i % 2);
    count_result(1);
    expect_eq("no cold LOCK with the fine word outside its window", lock, 0);
    fine_ok = 1;

    // warm: capture, then a turn within 8
    clear = 1; tick(0, 0);
    warm_arm = 1; warm_ok = 1; tick(0, 0);
    tick(1, 1);
    expect_eq("one late is no capture", captured, 0);
    tick(1, 1);
    expect_eq("two late decisions capture", captured, 1);
    expect_eq("no LOCK at capture", lock, 0);
    tick(1, 0);
    expect_eq("warm LOCK at the first turn", lock, 1);
    fall = 1; tick(0, 0);
    expect_eq("LOCK falls on a rail with no hop", lock, 0);

    // warm LOCK is refused for codes not locked at this N
    clear = 1; tick(0, 0);
    warm_arm = 1; warm_ok = 0; tick(0, 0);
    for (int i = 0; i < 12; i++) tick(1, i < 2 || i % 2);
    expect_eq("no warm LOCK without warm_ok", lock, 0);

    // an early run beyond the limit drops LOCK and raises the alarm once; a late one does neither
    cold_lock(6'd0, "cold LOCK before the runs");
    alarms = 0;
    for (int i = 0; i < 13; i++) tick(1, 1);
    expect_eq("a late run of 13 keeps LOCK", lock, 1);
    expect_eq("no alarm on a late run", alarms, 0);
    for (int i = 0; i < 12; i++) tick(1, 0);
    expect_eq("an early run of 12 keeps LOCK", lock, 1);
    expect_eq("no alarm within the limit", alarms, 0);
    tick(1, 0);
    expect_eq("the 13th early decision drops LOCK", lock, 0);
    expect_eq("one alarm at the 13th", alarms, 1);
    for (int i = 0; i < 6; i++) tick(1, 0);
    expect_eq("one alarm a run", alarms, 1);
    count_result(1);
    expect_eq("no cold LOCK after an early run of 19", lock, 0);
    for (int i = 0; i < 13; i++) tick(1, 1);
    tick(1, 0);
    count_result(1);
    expect_eq("no cold LOCK after a late run of 13", lock, 0);
    for (int i = 0; i < 12; i++) tick(1, 1);
    tick(1, 0);
    count_result(1);
    expect_eq("cold LOCK after runs of 12 at most", lock, 1);

    // with a probe span the early run beyond the limit probes first, and LOCK falls only if the
    // run goes on for the span
    cold_lock(6'd8, "cold LOCK before the probes");
    alarms = 0;
    probes = 0;
    for (int i = 0; i < 12; i++) tick(1, 0);
    expect_eq("no probe within the limit", probes, 0);
    tick(1, 0);
    expect_eq("the 13th early decision probes", probes, 1);
    expect_eq("the probe keeps LOCK", lock, 1);
    for (int i = 0; i < 7; i++) tick(1, 0);
    expect_eq("LOCK held through 7 decisions of the probe", lock, 1);
    tick(1, 1);
    expect_eq("a late decision in the probe keeps LOCK", lock, 1);
    expect_eq("no alarm when the probe turns late", alarms, 0);
    for (int i = 0; i < 13; i++) tick(1, 0);
    expect_eq("a second early run probes again", probes, 2);
    for (int i = 0; i < 7; i++) tick(1, 0);
    expect_eq("LOCK held to the span", lock, 1);
    tick(1, 0);
    expect_eq("an early run past limit and span drops LOCK", lock, 0);
    expect_eq("one alarm at the 21st", alarms, 1);
    expect_eq("no probe with LOCK low", probes, 2);
    for (int i = 0; i < 30; i++) tick(1, 0);
    expect_eq("one alarm a run", alarms, 1);
    probe_span = 6'd0;

    // no warm LOCK while the walk runs
    clear = 1; tick(0, 0);
    warm_arm = 1; warm_ok = 1; tick(0, 0);
    walking = 1;
    tick(1, 1);
    tick(1, 1);
    tick(1, 0);
    tick(1, 1);
    expect_eq("no warm LOCK while walking", lock, 0);
    walking = 0;
    tick(1, 0);
    expect_eq("the walk's decisions do not count", lock, 0);
    tick(1, 1);
    expect_eq("warm LOCK on both signs after the walk", lock, 1);

    // an alarm ends the warm rule
    clear = 1; tick(0, 0);
    warm_arm = 1; warm_ok = 1; tick(0, 0);
    tick(1, 1);
    tick(1, 1);
    tick(1, 0);
    expect_eq("warm LOCK before the alarm", lock, 1);
    for (int i = 0; i < 13; i++) tick(1, 0);
    expect_eq("the alarm drops warm LOCK", lock, 0);
    for (int i = 0; i < 8; i++) tick(1, i % 2);
    expect_eq("no warm LOCK after an alarm", lock, 0);

    $display("tb_lockdet: %0d checks, %0d failures", checks, fails);
    $finish;
  end
endmodule
