* trim code, the default unless a testbench alters code
.param code=32
vtrim0x trim0x 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vtrim1x trim1x 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2x trim2x 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim3x trim3x 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtrim4x trim4x 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vtrim5x trim5x 0 {vdd*(floor(code/32) - 2*floor(code/64))}
