* ----------------------------------------------------------------------------
* contract.inc    Input hold of the use contract
* ----------------------------------------------------------------------------
* The benches change every input t_H after the rising CLK edge.  t_H sits
* 0.03 ns below the clock-to-Q of sg13g2_dfrbpq_1 into 5 fF at the kit
* library nearest the corner's supply (0.12, 0.18 and 0.28 ns at the fast,
* typical and slow libraries), so a sequencer register on the same edge
* holds it without hold buffers.
.param thold = {vdd < 1.15 ? 0.25n : (vdd > 1.25 ? 0.09n : 0.15n)}
