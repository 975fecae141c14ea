Build benchmark
===============

Run by ``python -m effort.benchmark`` (``make bench``) on 2026-12-20, on a machine with 8 cores, x86_64, Python 3.11.7. Each build starts from an empty build folder, so every point is simulated and no cache entry is used. The simulator-bound limit is the summed transient solve time over the number of workers, which is the wall time the build would take with no model loads, no job control and no idle worker.

Full build
----------

==========  =====  ========  ==========  ===========  =====  =============  =========  =====
cores       jobs   tree      wall (s)    transients   loads  solve sum (s)  limit (s)  ratio
==========  =====  ========  ==========  ===========  =====  =============  =========  =====
all         8      fa5e647   826         12939        67     3256           407        2.03
2,3         2      e2dd5e8   1837        12939        42     2693           1347       1.36
==========  =====  ========  ==========  ===========  =====  =============  =========  =====

The build pinned to cores 2,3 ran beside the pinned CI run, which takes cores 0,1, so the two shared the memory bandwidth of the machine.

CI
--

``.ci/run`` on a fresh clone of the tree, with an empty HOME and the shared folder beside the clone, as CI runs it. It rebuilds the sample of each corner from an empty build folder and carries the other cells from the committed library.

==========  ========  ========  ========  ===============
cores       tree      wall (s)  wall (m)  signoff
==========  ========  ========  ========  ===============
all         39e188a   682       11.4      SIGNOFF OPEN effort
0,1         e2dd5e8   1407      23.5      SIGNOFF OPEN effort
==========  ========  ========  ========  ===============

Cost of a point
---------------

One point (inv_1, 78 ps input transition, 10 fF load, rising input from DC, ``tran 3.3333e-12 1.390000e-09 0 3.3333e-12``) was run 5 times in a loaded session and as its own ngspice process, which loads the models each time. The commands around the transient were then timed one by one in the loaded session.

================================  ========
way                               time (s)
================================  ========
model load of a session           10.00
point in a loaded session         0.0845
point as its own process          18.726
alterparam of every parameter     0.0029
reset                             0.0195
transient                         0.0108
reading vectors and measuring     0.0006
================================  ========

A point as its own process took 222 times as long as the same point in a loaded session.
