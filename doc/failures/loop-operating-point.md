# Loop bench: no operating point for the whole loop

The operating point of the whole transistor loop failed under gmin and source stepping, at some control voltages and crystal phases and not at others. Three things caused it. The hold and filter nodes have no DC path, the TSPC divider loops have only a metastable DC solution while their clock sits at mid-supply, and a `.ic` on the filter nodes made the initial solution fail where a plain `op` converged. The bench now gives every node 1 TOhm to ground (`rshunt`), holds the filter nodes and the divider's TSPC outputs through conductances that exist only at time zero, and finds the operating point by a transient ramp (`optran`), with the stepping methods as fallbacks.
