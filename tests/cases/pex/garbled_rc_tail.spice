* Deliberate test input: put before the last .ends of Magic's R+C netlist of one RC corner so that this
* corner's R+C step reads a line it cannot parse (a resistor without a value) and a
* line that is no SPICE at all. The PEX step must fail that corner, and the summary
* must fail although the other corners pass.
R99999 a_1_2.n0
%% garbled %%
