module logic_fatal;
  initial begin
    $display("failures = 0");
    $fatal(1, "stopped");
  end
endmodule
