`timescale 1ns / 1ps
module posring_standby (
    input  logic clk,                 // clk_ref, ungated
    input  logic rst_n,
    input  logic standby,             // pin, asynchronous
    output logic stop_run,            // RUN held low
    output logic stop_all,            // injection, detector and divider held off
    output logic clock_on,            // enable of the clock gate
    output logic hold,                // decisions and count results ignored
    output logic wake,                // first gated edge after a nap
    output logic napping
);

  typedef enum logic [2:0] {ACTIVE, RUN_OFF, EN_WAIT, GATE_OFF, NAP, EXIT} step_t;

  step_t      step;
  logic [1:0] standby_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      standby_sync <= '0;
      step         <= ACTIVE;
    end else begin
      standby_sync <= {standby_sync[0], standby};
      case (step)
        ACTIVE:   if (standby_sync[1]) step <= RUN_OFF;
        // RUN falls on the next falling edge and EN follows at the next injection pulse,
        // which must still be running: injection stays on for two more periods
        RUN_OFF:  step <= EN_WAIT;
        EN_WAIT:  step <= GATE_OFF;
        GATE_OFF: step <= NAP;
        NAP:      if (!standby_sync[1]) step <= EXIT;
        EXIT:     step <= ACTIVE;
        default:  step <= ACTIVE;
      endcase
    end
  end

  assign stop_run = (step != ACTIVE);
  assign stop_all = (step == GATE_OFF) || (step == NAP) || (step == EXIT);
  assign clock_on = (step != NAP) && (step != GATE_OFF);
  assign hold     = (step == RUN_OFF) || (step == EN_WAIT);
  assign wake     = (step == EXIT);
  assign napping  = (step != ACTIVE);

endmodule
