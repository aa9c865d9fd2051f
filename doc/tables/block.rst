.. written by tools/block_table.py from the reports of block/report.tcl,
   make block-table on a9fbdb9

============================  ============  =========
Figure                        ocring cells  kit cells
============================  ============  =========
instances, CORE               71            79
instances, CORE_SPACER        83            270
instances, CORE_WELLTAP       20            0
cell area without fill (um2)  3699.8        1447.9
core area (um2)               4515.8        4318.3
utilisation without fill      81.9 %        33.5 %
wire length (um)              2080          1513
worst setup slack, tt (ns)    0.000         0.000
worst setup slack, ss (ns)    0.000         0.000
worst hold slack, tt (ns)     0.275         0.208
worst hold slack, ss (ns)     0.295         0.329
power, tt (uW)                207.5         247.5
============================  ============  =========
