probe deck
.control
set num_threads=1
op
echo "probe_value = 1"
quit
.endc
.end
