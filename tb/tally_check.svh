// A failed check is counted and printed with its case and time.
task automatic check(input logic condition, input string name);
  if (condition !== 1'b1) begin
    failures++;
    $display("FAIL %s at %0.1f ns: %s", case_name, $realtime, name);
  end
endtask
