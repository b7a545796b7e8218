Control logic flow failures
===========================

Logic clock left without a tree
-------------------------------

The first constraints put the generated clock ``logic_clk`` on the output
of the divide-by-two flip-flop. The output net also drives the
``logic_clk`` port, and the port buffer that the flow adds in global
placement sits on it. The tree builder took that buffer for an existing
tree (CTS-0105) and skipped the net, so no tree was built for the 134
logic flip-flops. ``flow/post_synth.tcl`` now adds
the buffer ``logic_clk_root`` after synthesis, which takes the register
clock pins off the divider's net, and ``logic_clk`` starts at its output.
The tree builder then builds a tree of 134 sinks from it.

Register port timed against nothing
-----------------------------------

The register port's delays were first given against ``logic_clk`` with the
``logic_clk`` port as the reference pin. The port hangs on the divider's net
ahead of ``logic_clk_root``, where the clock starts, so the port saw no
clock arrival and no path from or to the register port was timed. The port
now has its own generated clock, ``logic_clk_port``, and the register
port's delays are given against it.

Pulse check buffered by the tree builder
----------------------------------------

With clocks on the ``up`` and ``dn`` ports, the tree builder split each
net and put clock buffers ahead of both the delay line and the OR gate that
feeds the check's flip-flop, which moves the pulse threshold. The clocks
``up_check`` and ``dn_check`` are now defined at the end of the delay lines.
Each of those nets has one sink, so the tree builder leaves it alone.

Delay line cut in global placement
----------------------------------

In the first complete run the first cell of each delay line
(``sg13g2_dlygate4sd3_1``) was gone from the final netlist. The resizer
treats the kit's delay cells as buffers, and the buffer removal at the
start of timing-driven global placement took out 106 buffers, these two
among them. That left about a quarter of each line's delay and lowered the
pulse threshold to match. ``flow/post_synth.tcl`` now marks the four delay cells
dont-touch, and they are all present in the final netlist.

Buffer insertion on bracketed names
-----------------------------------

``insert_buffer -load_pins`` stopped with ODB-1200 on the first flip-flop
whose name holds a bus index (``bank[0]$_DFFE_PN0P_/CLK``), because the
pin's escaped name did not match the net's own record. The buffer after the
divider is therefore created and wired directly in the database.

Dont-touch cells left unpowered
-------------------------------

After the delay cells and ``logic_clk_root`` were marked dont-touch, the
power grid step reported ODB-0383 for each of them, because
``global_connect`` skips dont-touch instances and so left their VDD and VSS
pins on no net. ``flow/post_pdn.tcl`` clears the mark, runs
``global_connect`` and sets the mark again. In the final database all five
cells have VDD and VSS on the supply nets, and the delay lines are still
whole.
