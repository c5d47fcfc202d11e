// {{what}} (written by ensora wires)
module {{top}} (input in, {{outputs}});
  wire n;
  {{driver}} drv (.A(in), .X(n));
{{sinks}}
endmodule
