Release run
===========

``signoff run CONFIG --release`` holds a configuration to the release bars, where no item may stay
open on the pending list.

The latest release run was made on a clean clone of commit f060fba, whose circuits are those of the
ring's reference chain sized for matching (``git clone``, an empty HOME, ``make layout``, then
cp_pair with ``-j 1`` and pll with ``-j 3`` on this machine's eight cores, with the clean-clone CI
run beside it for most of its 122 minutes).

.. list-table::
   :header-rows: 1

   * - Configuration
     - Verdict
     - What failed
   * - cp_pair
     - SIGNOFF PASS
     - nothing: drc, lvs, pex, the 7 spec rows and the fault all passed
   * - pll
     - SIGNOFF FAIL
     - spec, 47 of 49 rows: loop_gain_low and loop_gain_high (× 0.641 at ss_hot and × 1.864 at
       ff_cold against × 0.7 to × 1.7); the flow rows and both coverage rows at |mean| + 3 σ
       passed, and the 3 faults were caught

The two loop-gain rows are still open in signoff/pending with three recorded attempts, and have not
been shown out of reach, so the pll configuration cannot be released while they are open.

The first release run
---------------------

It was run once on a clean clone of commit 08c2e56 (``git clone``, an
empty HOME, ``make layout``, then both configurations with ``-j 3`` on this machine's eight cores).
The logic's flow bench was not built yet at that commit.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Verdict
     - What failed
   * - cp_pair
     - SIGNOFF PASS
     - nothing: drc, lvs, pex, the 7 spec rows and the fault all passed
   * - pll
     - SIGNOFF FAIL
     - spec, 41 of 47 rows: flow_route, flow_setup, flow_hold and flow_derate (no flow bench yet),
       and loop_gain_low and loop_gain_high (× 0.64 at ss_hot and × 1.89 at ff_cold against × 0.7
       to × 1.7); the 3 faults were caught

The flow rows are met since commit 862bc75 (README, "Logic flow"). The two loop-gain rows are the
project's own budget rows, which stay open in signoff/pending with three recorded attempts. They have
not been shown out of reach, so they carry no out_of_reach record, and the pll configuration cannot
be released while they are open.
