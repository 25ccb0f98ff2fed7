`timescale 1ns/10ps
module a; endmodule
`timescale 1ns/10ps
module b; endmodule
