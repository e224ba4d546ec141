# This is a deliberate test case: the rows table of layout/int_bal.tcl with
# the core's sense pair split into units but drawn as two side-by-side
# blocks (M7 M7 M8 M8), an order that tests/test_layout_matching.py must
# reject. It is never drawn.
# ------------------------------------------------------------------------------
# pair_side_by_side.tcl : int_bal rows, sense pair not interleaved
# ------------------------------------------------------------------------------
set rows {
    P   {M11 M12 M13 M14 DPI M7/0 M7/1 M8/0 M8/1 DPO R1 R2}
        {MA1 M2 M4 M13 M14 M1 M5 M3 M7 D1 M20/0 M21/0 M21/1 M20/1 D5 M8 M6 M19}
    N1  {M1 M2 M3 M4 M5 M6 M10 M9}
        {D2 M10 M9 M11 M12 D3}
    N2  {M15 M16 M17 M18}
        {M24 M25 D4 M22/0 M23/0 M23/1 M22/1 D6 MA2 M15 M17 M18}
    R   {R3 R4 RZ}
        {A:MC3 A:MC4 B:MC4 B:MC3}
}
