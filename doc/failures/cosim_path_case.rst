Co-simulation library not found in a clone with capitals in its path
=====================================================================

The first run of the project's CI in a fresh clone failed every co-simulation test with "cannot open shared library". The clone lay under a folder with capital letters in its name, and the path that reached d_cosim was in lower case. The path was passed into the dalsine_logic_cosim subcircuit as a string parameter, and ngspice lowercases such parameters.

The d_cosim model (logic_core) is now defined at the top of every deck that carries the logic, with the library path as a quoted literal, which ngspice leaves alone. The co-simulation tests and the step bench pass in a clone under a folder named with capitals.
