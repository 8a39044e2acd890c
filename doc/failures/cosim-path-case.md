# Co-simulation path lowercased

The loop bench failed at every corner in CI run E, a clean clone in a folder named runE, before its transistor run started: ngspice could not open the resumed logic's Icarus model, whose path it reported with the capital letter lowercased. ngspice lowercases the strings of a vector parameter such as the d_cosim model's sim_args, and every earlier run had a path in lower case, so the fault had not shown. The settling run's Verilator model, named in a plain string parameter, was not affected.

`logic.instance()` now writes the model's path relative to the folder that ngspice runs in, which the loop bench and the co-simulation test pass, and refuses a path that ngspice would change. A unit test compiles the model into a folder with a capital letter.
