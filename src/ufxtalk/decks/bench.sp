* ufxtalk ${title}

* MODELS
${models}
.include ${netlist}
.temp ${temp}

* SUPPLIES
${supplies}

* SIDE INPUTS
${side_sources}

* INPUT RAMP
vin ${pin} 0 pwl(0 0 1 0)

* CELL
xdut ${ports} ${cell}

* OUTPUT LOAD
${load_line}

${fixture}* ANALYSES
* Each edge is its own transient from the DC state, because an internal stack node that has
* not settled after one edge moves the delay of the next.
.control
${analyses}
.endc
.end
