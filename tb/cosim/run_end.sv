// End-of-run marker for the closed-loop deck: a whole locked dither cycle on record, or in the short form one turn after the first move.
`timescale 1ps/1ps
module run_end #(
  parameter int EXTRA = 2                 // updates kept after the closing turn is seen
) (
  input  logic       lclk,
  input  logic       active,              // reset seen and released
  input  logic       short_form,
  input  logic       tracking,            // short form: codes watched from here, the preset on the pins
  input  logic       lock,
  input  logic [5:0] fine,
  output logic       done
);

  // A turn is the update after which the fine code changes direction. The window closes at the
  // second turn of the kind met first since lock was last asserted, as the loop bench reads it.
  // The short form closes one update after the first change of direction, so that the update
  // after the turn has a whole lclk cycle of clk_out edges.
  int  previous_fine = -1;
  bit  previous_lock = 0;
  int  direction     = 0;
  int  first_kind    = 0;                 // +1 peak, -1 trough, 0 none yet
  int  same_kind     = 0;
  int  after         = -1;

  initial done = 1'b0;

  // SHORT FORM
  always @(posedge lclk)
    if (active && short_form && tracking) begin
      #1;
      if (after >= 0) begin
        done = 1'b1;
      end else if (previous_fine >= 0 && fine != previous_fine) begin
        if (direction != 0 && (fine > previous_fine) != (direction > 0))
          after = 0;
        direction = fine > previous_fine ? 1 : -1;
      end
      previous_fine = fine;
    end

  // WHOLE FORM
  always @(posedge lclk)
    if (active && !short_form) begin
      #1;
      if (!lock) begin
        first_kind = 0;
        same_kind  = 0;
        after      = -1;
      end

      if (previous_fine >= 0 && fine != previous_fine) begin
        if (direction != 0 && (fine > previous_fine) != (direction > 0) && lock && previous_lock
            && after < 0) begin
          if (first_kind == 0)
            first_kind = direction;
          if (direction == first_kind)
            same_kind = same_kind + 1;
          if (same_kind >= 2)
            after = 0;
        end
        direction = fine > previous_fine ? 1 : -1;
      end

      if (after >= 0 && !done) begin
        if (after >= EXTRA)
          done = 1'b1;
        after = after + 1;
      end

      previous_fine = fine;
      previous_lock = lock;
    end

endmodule
