# Instance named checker

The PRBS7 checker's instance was first named `checker`. Verilator and Icarus both stopped with a syntax error at the
instance, because `checker` is a SystemVerilog keyword. The instance is now named `prbs7`.
