`timescale 1ns/1ps
module a; endmodule
`timescale 1ns/1ps
module b; endmodule
