module sequencer #(
  parameter int COUNT_MIN     = 75,
  parameter int COUNT_MAX     = 15O,
  parameter int RATIO_DIV     = ,
  parameter int WAIT_CYCLES   = 20,
  parameter int KICK_CYCLES   = 4,
  parameter int START_TIMEOUT = 100,
  parameter int HALF_MAX      = 16
) (
  input  logic       clk,
  input  logic       en,
  input  logic       start,
