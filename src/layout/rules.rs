// Rule values in nm, named as in the sky130A Magic technology file, section drc,
// whose messages quote the kit's rule names. The via and metal values that Magic
// folds into its contact types are from the kit's KLayout DRC deck, section BEOL.

// MANUFACTURING GRID
pub const GRID: i64 = 5; // x.1b

// DIFFUSION AND TAP
pub const NWELL_OVER_NTAP: i64 = 180; // difftap.10
pub const IMPLANT_OVER_DIFF: i64 = 125; // nsd.5a, psd.5a

// POLY
pub const POLY_WIDTH: i64 = 150; // poly.1a
pub const POLY_SPACE: i64 = 210; // poly.2
pub const DIFF_OVER_GATE: i64 = 250; // poly.7
pub const POLY_ENDCAP: i64 = 130; // poly.8

// LICON
pub const LICON: i64 = 170; // licon.1
pub const LICON_SPACE: i64 = 170; // licon.2
pub const DIFF_OVER_LICON_ONE_WAY: i64 = 60; // licon.5c
pub const TAP_OVER_LICON_ONE_WAY: i64 = 120; // licon.7
pub const POLY_OVER_LICON: i64 = 50; // licon.8
pub const POLY_OVER_LICON_ONE_WAY: i64 = 80; // licon.8a
pub const LICON_TO_GATE: i64 = 55; // licon.11
pub const POLY_LICON_TO_PDIFF: i64 = 235; // licon.9 with psd.5a
pub const NPC_OVER_LICON: i64 = 100; // NPC section, Magic's own growth

// LOCAL INTERCONNECT
pub const LI_WIDTH: i64 = 170; // li.1
pub const LI_SPACE: i64 = 170; // li.3
pub const LI_OVER_LICON_ONE_WAY: i64 = 80; // li.5

// MCON AND MET1
pub const MCON: i64 = 170; // ct.1
pub const MCON_SPACE: i64 = 190; // ct.2
pub const MET1_OVER_MCON_ONE_WAY: i64 = 60; // m1.5
pub const MET_SPACE: i64 = 140; // m1.2, m2.2

// VIA AND MET2
pub const VIA1: i64 = 150; // via.1a
pub const VIA1_SPACE: i64 = 170; // via.2
pub const MET_OVER_VIA1: i64 = 55; // via.4a, m2.4
pub const MET_OVER_VIA1_ONE_WAY: i64 = 85; // via.5a, m2.5

// VIA2 AND MET3
pub const VIA2: i64 = 200; // via2.1a
pub const MET2_OVER_VIA2: i64 = 40; // via2.4
pub const MET2_OVER_VIA2_ONE_WAY: i64 = 85; // via2.4a
pub const MET3_OVER_VIA2: i64 = 65; // m3.4
pub const MET3_WIDTH: i64 = 300; // m3.1
pub const MET3_SPACE: i64 = 300; // m3.2
