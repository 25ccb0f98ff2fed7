`timescale 1ns/10ps
module a; endmodule
`timescale 1ns/1ps
module b; endmodule
