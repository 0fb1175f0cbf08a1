# Clock-tree dummy loads left unannotated drivers

With the second trim code the logic grew from 14 to 21 flip-flops, and the OpenROAD flow stopped at the slow corner with "3 unannotated drivers". Clock-tree synthesis had balanced the tree with three dummy loads (clkload0 to clkload2). Their outputs drive no net, so the extracted SPEF has nothing for them, and scripts/logic_flow.py refuses a timing report that has any unannotated driver.

Fix: flow/halim_ctrl/config.mk sets CTS_ARGS with -dont_use_dummy_load. CTS_ARGS replaces the flow's whole argument list, so it repeats the cluster size and buffer distance that the same file sets. The flow then closes at both Liberty corners with no route violation and no clkload cell in the netlist. The check in logic_flow.py is unchanged.
