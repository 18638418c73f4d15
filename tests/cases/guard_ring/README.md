# Guard-ring rule test cases

`make_cases.py` draws the GDS cases of the guard-ring tests with klayout.db. The project commits no GDS, so the tests run the generator once a session into `build/tests/guard_ring` and read the cases from there. To look at the cases yourself, write them to a folder of your choice.

    python3 tests/cases/guard_ring/make_cases.py /tmp/guard_ring_cases

A second test runs the generator again and checks that it draws the same shapes.

| file | cell(s) | what it is | expected |
| --- | --- | --- | --- |
| n_ring_ok.gds | cfia_quad_n | NMOS quad (hierarchical), contacted p+ tap ring | `cfia_quad_n:p` passes |
| n_ring_ok_flat.gds | cfia_quad_n | same, flattened | `cfia_quad_n:p` passes |
| p_ring_ok.gds | cfia_quad_p | PMOS quad in n-well, contacted n+ tap ring in n-well | `cfia_quad_p:n` passes |
| n_no_ring.gds | cfia_quad_n | no ring | fails |
| n_rungs_ok.gds | cfia_quad_n | three rows, outer ring plus two contacted rungs | passes |
| p_rungs_ok.gds | cfia_quad_p | the same in n-well with n+ tap | passes |
| n_rungs_gap.gds | cfia_quad_n | three rows, outer ring cut beside the middle row | fails |
| n_rungs_only.gds | cfia_quad_n | rungs without the outer ring | fails |
| n_ring_gap.gds | cfia_quad_n | tap ring with a 0.4 um gap (implant still closed) | fails |
| n_ring_wrong_implant.gds | cfia_quad_n | ring with nsdm (n+) around NMOS | `:p` fails |
| p_ring_wrong_implant.gds | cfia_quad_p | ring with psdm (p+) around PMOS | `:n` fails |
| p_ring_no_nwell.gds | cfia_quad_p | n+ ring, but n-well only under the array | `:n` fails |
| n_ring_partial.gds | cfia_quad_n | ring around 3 of 4 gates | fails |
| n_ring_floating.gds | cfia_quad_n | closed ring, no licon1 on it | fails |
| n_no_gates.gds | cfia_quad_n | ring only, no transistors | fails |
| two_cells.gds | cfia_quad_n, cfia_quad_p | NMOS passes, PMOS ring has a gap | fails in either order |
