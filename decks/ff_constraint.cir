* flopsettle setup or hold search of a flip-flop
* columns: offset tcq@new
.control
set num_threads=1
set numdgt=18
setplot const
%{vectors}

* prefix segment
source prefix.cir
tran %{step} %{prefix_stop}
set pplot = $curplot
%{write_prefix}
setplot const
destroy $pplot
remcirc

%{search}
.endc
.end
