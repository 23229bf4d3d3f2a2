// Drives run_end from a file of "lock fine" lines, one an update, and prints the first done update.
`timescale 1ps/1ps
module run_end_tb;

  logic       lclk = 0;
  logic       lock = 0;
  logic [5:0] fine = 0;
  logic       short_form;
  logic       done;
  int         file, count, lock_value, fine_value, update;

  run_end #(.EXTRA(2)) dut (.lclk(lclk), .active(1'b1), .short_form(short_form), .tracking(1'b1),
                            .lock(lock), .fine(fine), .done(done));

  initial begin
    short_form = $test$plusargs("short_form");
    file = $fopen("trace.txt", "r");
    if (file == 0) $fatal(1, "no trace.txt");
    update = 0;
    while ($fscanf(file, "%d %d\n", lock_value, fine_value) == 2) begin
      lock = lock_value[0];
      fine = fine_value[5:0];
      #10 lclk = 1;
      #5;
      if (done) begin
        $display("done %0d", update);
        $finish;
      end
      #5 lclk = 0;
      update = update + 1;
    end
    $display("done none");
    $finish;
  end

endmodule
