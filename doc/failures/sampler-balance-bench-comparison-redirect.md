# sampler: balance testbench read its checks as output redirects

The checks that every measure found its edge or held value were first written as `let missing = (t_first < 0) + ...`. In the ngspice control language `<` and `>` in a `let` line are taken as redirects, so the run at slow printed "ambiguous output redirect" for every copy and was failed by the simulation wrapper, although the figure itself had been computed. The checks now use `lt` and `gt`, and `<` and `>` appear only in `if` lines, where ngspice reads them as comparisons.
