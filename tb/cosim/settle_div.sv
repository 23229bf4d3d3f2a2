// Divide-by-16 of the settling run, timed from the reference pin's known edges.
`timescale 1ps/1fs
module settle_div (
  output logic lclk,             // as the logic sees it
  output logic lclk_pin          // ahead of the cosim delay and the bridge, so that lclk's node crosses with lclk
);

  real period_ps    = 250.0;
  real first_ref_ps = 107.5;
  real rise_ps      = 80.0;       // ref pin to lclk, rising
  real fall_ps      = 80.0;
  real pin_lead_ps  = 25.0;
  int  cycle;

  task automatic toggle(input real when, input logic level);
    if (when - pin_lead_ps > $realtime)
      #(when - pin_lead_ps - $realtime);
    lclk_pin = level;
    #(when - $realtime);
    lclk = level;
  endtask

  initial begin
    void'($value$plusargs("period_ps=%f", period_ps));
    void'($value$plusargs("first_ref_ps=%f", first_ref_ps));
    void'($value$plusargs("div_rise_ps=%f", rise_ps));
    void'($value$plusargs("div_fall_ps=%f", fall_ps));
    void'($value$plusargs("lclk_lead_ps=%f", pin_lead_ps));
    if (first_ref_ps + rise_ps < pin_lead_ps)
      $fatal(1, "the first lclk edge comes before its pin can lead it");
    lclk     = 1'b0;
    lclk_pin = 1'b0;
    for (cycle = 0; ; cycle++) begin
      toggle(first_ref_ps + 16 * cycle * period_ps + rise_ps, 1'b1);
      toggle(first_ref_ps + (16 * cycle + 8) * period_ps + fall_ps, 1'b0);
    end
  end

endmodule
