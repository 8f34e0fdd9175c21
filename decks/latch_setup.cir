* flopsettle setup search of a latch
* columns: offset tdq@new
.control
set num_threads=1
set numdgt=18
setplot const
%{vectors}

* prefix segment
source prefix.cir
tran %{step} %{prefix_stop} 0 %{max_step}
set pplot = $curplot
%{write_prefix}
setplot const
destroy $pplot
remcirc

%{search}
.endc
.end
