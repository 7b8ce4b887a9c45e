module logic_broken;
  initial begin
    $display("failures = 0")
  end
endmodule
