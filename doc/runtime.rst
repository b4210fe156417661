.. ---------------------------------------------------------------------------
.. runtime.rst  simulation time of the pattern bench
.. ---------------------------------------------------------------------------

=====================
fessa pattern runtime
=====================

1. Pattern bench
================

The pattern bench simulates the whole macro at transistor level for 81
clock cycles at 100 MHz (810 ns), with the control logic as kit cells and
every analog block as kit devices. It saves only q[7:0] and vdd. signoff
runs ngspice with one thread (OMP_NUM_THREADS=1).

2. Measured time
================

The pattern bench was run once at tt and once at ss on this machine, three
runs sharing its eight cores, with the command below. The CPU time is the
user and system time of the command and the ngspice process that it starts.

.. code-block:: sh

   /usr/bin/time -f "cpu_user_s %U cpu_sys_s %S wall %e" \
       signoff sim signoff/fessa.toml pattern --corner tt --out build/work/pattern_tt

The results are given in the table below. Both runs read 320 correct bits.

.. list-table::
   :header-rows: 1

   * - Corner
     - User (s)
     - System (s)
     - Wall (s)
   * - tt, 1.80 V, 27 C
     - 836.3
     - 7.0
     - 842.7
   * - ss, 1.62 V, -40 C
     - 854.1
     - 6.7
     - 860.0

A whole sign-off runs the pattern bench at the five corners side by side
with the other benches on the eight cores. In one ``signoff run
signoff/fessa.toml`` its specification check took 1654 s, and the pattern
run at sf, the last to finish, set that time.
