* ngspice start-up for the probe decks
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
