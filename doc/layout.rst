Layout of slices
================

slices is the one drawn block of nipali: one unit's eight modulator and pa_slice pairs in a row. ``layout/slices.tcl`` draws it in Magic from the kit's device generators and its own wiring, and ``make layout`` writes ``build/layout/slices.gds``. The row is extracted with capacitance only, and the extracted netlist replaces the schematic of slices in every bench of ``signoff/nipali.toml``. The unit's ALI chains stay schematic.

.. figure:: slices_layout.png

   The row, slice 0 at the left and the two dummies at the ends. Written by ``make layout``, which runs ``layout/slices.tcl`` in Magic and plots the GDS with KLayout (``layout/plot.py``) in the kit's layer colours.

Floorplan
---------

The row holds ten columns at a pitch of 13.2 µm, a dummy at each end and slices 0 to 7 between them. Every column is drawn by the same procedures in the same orientation, so the slices differ only by a translation. From the bottom up a column contains:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Band
     - Contents
   * - vcas rail
     - Metal2 along the row, with one drop to each cascode's gate bar
   * - cascode
     - sg13_hv_nmos, 12 fingers of 5 µm at L = 0.5 µm, in its own guard ring. The seven even fingers are drains and the six odd ones the node between cascode and switch. Gate contacts face the vcas rail.
   * - switch
     - sg13_lv_nmos, 2 fingers of 2.5 µm at L = 0.3 µm, in its own guard ring. The outer fingers are sources tied across to the ring, and the middle one drops on Metal2 to the cascode's source bar.
   * - vss rail
     - Metal1 over a row of substrate ties. Both guard rings are strapped to it.
   * - modulator nmos
     - the four input NAND nmos (3 µm clock, 6 µm data in 2 fingers) and the two output NAND nmos (3 µm in 2 fingers), tops aligned
   * - track gap
     - Metal1 gate wires joining each nmos to the pmos above it, ``a`` and ``b`` on Metal3 inside the slice, and ``cki`` and ``ckq`` on narrow Metal4 over all eight slices, with ``a`` and ``b`` between them
   * - modulator pmos
     - the six pmos (2 µm clock, 1 µm data, 3 µm output in 2 fingers) in one n-well, bottoms aligned
   * - vdd rail
     - Metal1 over a row of n-well ties
   * - pins
     - ``di[k]`` and ``dq[k]`` on Metal2 stubs above the rail

Each of the six modulator columns pairs an nmos with the pmos that shares its gate, in the order cki, di, ckq, dq, a, b. Drains go down or up on Metal2 and meet their tracks through Via2. The data nmos has its middle strip on the series node and its outer strips on vss. The script takes the width and finger count of each polarity separately, because the input NANDs are no longer symmetric. The switch sits under the output NAND's left drain finger, so ``g`` drops straight onto the switch's gate bar. All device sizes are variables at the top of the script and follow ``xschem/modulator.sch`` and ``xschem/pa_slice.sch``.

The row covers 3357 µm² (``slices.area_um2`` of the LVS check).

Ports
-----

Every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Layer
     - Place
   * - di[k], dq[k]
     - Metal2
     - pin stubs above the vdd rail over slice k, di on the left
   * - cki, ckq
     - Metal4
     - tracks over the eight slices, labelled at their west end over slice 0
   * - vcas
     - Metal2
     - rail under the cascodes
   * - drain
     - Metal5
     - bus over the cascodes, labelled in the middle
   * - vdd
     - Metal1
     - rail above the pmos row
   * - vss
     - Metal1
     - rail between the switches and the modulator nmos

Matching
--------

The row is laid out so that the eight slices see the same wiring:

- One orientation and one set of procedures for every slice. The extraction gives every slice the same wiring capacitance within 0.01 fF on ``g`` (4.37 fF), ``a`` (5.08 fF), ``b`` (4.88 fF), the switch-cascode node (7.05 fF), ``di`` (2.00 fF) and ``dq`` (2.13 fF).
- A dummy column at each end, with every device's terminals tied to vss or vdd, so that slices 0 and 7 have the same neighbours as the inner ones. LVS drops the dummies.
- The drain bus is a 4.6 µm wide Metal5 sheet over the whole row, dummies included. Each cascode reaches it through seven identical via columns (Via1 to Via4) straight up from its drain fingers, so no slice has a longer path to the bus than another.
- ``cki`` and ``ckq`` run over the whole width of every slice, and every modulator takes its clock from the same via stack at the same place in its column. The tracks stop short of the dummies, which need no clock.
- Each slice has its own guard rings and its share of the tie rows, well within the 20 µm of LU.b.

Extraction
----------

``signoff extract signoff/slices.toml slices`` writes ``build/extracted/slices.spice``, a flat netlist of 320 devices (64 of them the shorted dummies) and 500 wiring capacitors, 321 fF in all. Each cascode and switch finger is its own device there, so each finger also draws its own mismatch. The schematic's estimated drain load (``cbus``, 30 fF) has left ``spice/slices.spice`` because the extracted row carries its own wiring.

.. list-table:: Wiring capacitance of one row against the schematic estimates (runs/layout/net_capacitance.txt)
   :header-rows: 1
   :widths: 15 25 60

   * - Net
     - Extracted
     - Estimate in the schematic
   * - drain
     - 80.9 fF
     - 30 fF (``cbus`` in ``spice/slices.spice``, now removed)
   * - cki
     - 18.5 fF, of which 3.4 fF to ckq
     - none per unit; 100 fF for the spine past all fifteen units (``cwire_cki`` in ``spice/nipali.spice``)
   * - ckq
     - 18.7 fF
     - none per unit; 100 fF for the spine (``cwire_ckq``)
   * - vcas
     - 82.1 fF
     - none
   * - vdd, vss
     - 38.3 fF, 157.6 fF
     - none

The drain carries almost three times its estimate. Of its 80.9 fF, 33.4 fF couples to the eight switch-cascode nodes (4.2 fF each), 25.7 fF goes to vss and 21.7 fF to vcas. Over fifteen units the row tracks add about 270 fF to each window spine, which the spine estimates do not hold.

The clock tracks were first drawn on Metal3, 0.3 µm wide, along the whole row and next to each other. That gave 39.7 fF on cki with 19.3 fF of it to ckq. In the slices bench at slow_hot, where fourteen held rows hang on the same window buffers, the windows then no longer opened the switches: the array drew 4.6 µA from vddpa against 193 µA for the schematic, and the deviation read 58.9 % (whole ``signoff run signoff/slices.toml``). With the same deck and every wiring capacitor of cki and ckq taken out, the array drew 182 µA, so the clock wiring was the cause (a scratch run that was not kept). Moving ``a`` and ``b`` between the two clock tracks brought the coupling to 1.7 fF and the current to 60 µA (``signoff sim signoff/slices.toml slices --corner slow_hot``), and narrow Metal4 tracks over the real slices only gave the figures above.

The benches instantiate ``slices m=14`` and ``unit`` passes ``m={m}``, while the extracted ``.subckt slices`` has no parameter. ngspice 45 accepts ``m`` on a call to a subcircuit that declares none, and then sets it on every element inside, in place of the element's own ``m``. Magic's netlist has one device per finger and no ``m``, so it multiplies correctly, but a netlist with its fingers merged into ``m`` does not: in a scratch deck the merged row drew 190 µA at m = 3, the same as at m = 1, while the schematic drew 590 µA. The merged row therefore carries its fingers in ``ng``, and at m = 3 it drew 577 µA (3 x 192 µA).

Sign-off
--------

``signoff/slices.toml`` (kind analog) includes the locked ``signoff/slices.limits.toml``, lists the cell with its GDS and schematic and runs the slices bench on the extracted row. The bench's bias divider comes from ``build/netlist/bias.spice`` through ``[spice] include``.

The first LVS runs used the modulator with 2 µm clock inputs and the pa_slice of the output-stage revision. The kit's KLayout deck found 654 errors in the first drawing, 243 in the second and none in the third (runs/layout/drc_iterations.txt). LVS matched at the second attempt (runs/layout/lvs_iterations.txt). The slice matching revision redrew the input NANDs (3 µm window nmos, 6 µm data nmos in two fingers, 1 µm data pmos). Its first drawing had two M1.b notches in the dummies, where the dummy wiring drew a third strip for the one-finger data pmos. With that mended, the whole ``signoff run signoff/slices.toml`` ends with SIGNOFF PASS: DRC, LVS, extraction, the row at its three corners and the planted fault (runs/layout/spec.txt, 2.1 CPU minutes).

.. list-table:: slice_match_drawn on the extracted row, no mismatch (runs/layout/spec.txt)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Deviation
     - Array current from vddpa
     - Status
   * - tt
     - 0.043 %
     - 238 µA
     - met
   * - slow_hot
     - 0.158 %
     - 100 µA
     - met
   * - fast_cold
     - 0.021 %
     - 399 µA
     - met

Slice 7, which also leads each pass in the bench, sets the worst figure at tt and slow_hot, and slice 0 at fast_cold. The array current is the mean over both passes of the bench as it stands now, so it does not compare with the figures of the first layout.

In ``signoff/nipali.toml`` the slices cell has its layout key, so every bench there simulates the extracted row. On Magic's unmerged netlist the slices bench at tt with six mismatch samples gave deviations from 0.65 % to 1.34 % (runs/layout/nipali_slices_tt.txt), well below the schematic's, because the kit's MOS models draw the length and width deviations once per instance, with a spread that does not shrink with the device's area, and the twelve separate cascode fingers averaged them. With the fingers merged each device takes one draw again, and the figures of the sign-off run in the README apply.

Each run of the slices bench on Magic's netlist took about 5 CPU minutes, against 1 to 2 minutes on the schematic, because every cascode and switch finger is a device of its own there (240 devices and 60 dummies, against 112 instances in the schematic), and the held units at ``m=14`` are a second copy of it. The wiring capacitors cost little: the same deck without them took as long. ``make layout`` therefore runs ``signoff extract`` and then ``layout/merge_fingers.tcl``, which joins the fingers that share their nets, model and size into one device with ``ng`` fingers and the widths, diffusion areas and perimeters summed, drops the shorted dummies, and names each child net by the schematic's path (``xpa0.mid`` for Magic's ``xpa0_mid``), so the benches' probes reach it. The result, ``build/layout/slices.spice``, holds 120 devices and every wiring capacitor of Magic's netlist. Both configurations simulate it through their ``extracted`` key, and signoff's pex check holds it against the schematic and against Magic's capacitance. The slices bench at tt took about 2.3 CPU minutes on it in a scratch run, and a slice alone drew 192 µA against 197 µA on the schematic. Merging the fingers also gives each switch one mismatch draw again, as in the schematic. Each cascode comes out as two devices, its ten inner fingers and its two end fingers, because the end fingers have other diffusion areas, so it takes two draws.

The planted fault ``tests/faults/slices_layout_drain_via.patch`` stops the cascode drain via loop one finger short, so the last drain finger of every cascode never reaches the bus. LVS must fail on it, and does (runs/layout/spec.txt).
