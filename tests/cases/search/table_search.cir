* flopsettle constraint search on table-driven curves
* columns: offset tcq@new
v1 1 0 1
r1 1 0 1k
.control
set num_threads=1
set numdgt=18

* one analysis, without which batch mode reports an empty netlist
op
setplot const
%{vectors}

%{search}
.endc
.end
