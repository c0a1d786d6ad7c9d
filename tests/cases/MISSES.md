# Listed misses

A test case that fails stays in the project and is listed here, with the reason, instead of failing CI. A case
leaves the list only when the design or the check it guards is mended and the case passes.

| case | what it shows | state |
|---|---|---|
| tests/test_dr2_same_edge.py::test_block_meets_the_falling_edge_hold_before_the_clock_tree | Before clock tree synthesis, at ff, OpenSTA reported the hold of npg_or8_1's inputs against CLK falling with a slack of -0.00 ns, because the SDC's 0.1 ns clock uncertainty equals the launching register's clock-to-Q there and the stated hold is 0 ns. The routed block meets the check. The case shows how little room the 0 ns contract leaves a falling-edge register at ff. Since fk_or8_1 joined the block, each launching register drives both domino gates, and OpenSTA's report_checks on the netlist that the test synthesises gave a slack of 0.00 ns (met) at npg_or8_1 and at fk_or8_1 on 2026-12-20, so the case passes by less than the report's last digit. It stays listed, because the design has not changed in a way that gives it room. | open, passing at 0.00 ns |
