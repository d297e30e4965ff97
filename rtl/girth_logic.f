rtl/girth_pkg.sv
rtl/girth_resetsync.sv
rtl/girth_divcount.sv
rtl/girth_divmon.sv
rtl/girth_bandsearch.sv
rtl/girth_seq.sv
rtl/girth_regs.sv
rtl/girth_logic.sv
