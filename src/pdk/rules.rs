//! Widths, spacings and enclosures from the SKY130 periphery rules, in nm.
//!
//! The rule name follows each value. Where a generator draws with more room than the rule asks,
//! the drawn value has its own constant beside the rule.

use super::Nm;

// DIFFUSION AND TAP
pub const DIFFTAP_SPACE: Nm = 270; // difftap.3

// LICON
pub const LICON_SIZE: Nm = 170; // licon.1
pub const LICON_SPACE: Nm = 170; // licon.2
pub const NPC_LICON_ENCLOSURE: Nm = 100; // licon.15

// LOCAL INTERCONNECT
pub const LI_SPACE: Nm = 170; // li.3
pub const LI_LICON_ENCLOSURE: Nm = 80; // li.5

// MCON AND MET1
pub const MCON_SIZE: Nm = 170; // ct.1
pub const MCON_SPACE: Nm = 190; // ct.2
pub const MET1_MCON_ENCLOSURE: Nm = 60; // m1.5, the larger of the two directions
pub const MET1_SPACE: Nm = 140; // m1.2

// VIA AND MET2
pub const VIA_SIZE: Nm = 150; // via.1a
pub const VIA_SPACE: Nm = 170; // via.2
pub const MET_VIA_ENCLOSURE: Nm = 85; // via.5a and m2.5, the larger of the two directions
pub const MET2_SPACE: Nm = 140; // m2.2

// IMPLANTS AND THRESHOLD ADJUST
pub const SDM_ENCLOSURE: Nm = 125; // nsd.5a and psd.5a
pub const LVTN_GATE_ENCLOSURE: Nm = 180; // lvtn.4b
