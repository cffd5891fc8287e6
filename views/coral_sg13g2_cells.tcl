# coral_sg13g2: cell kinds and pin supplies from the cell table (coral/cells/table.py).
# Written by `python -m coral.views.library`; read by flow/protect.tcl and flow/checks.tcl.
# kind: LH up-shifter, HL down-shifter, isolation, tap, fill, decap
set coral_cell_kind {
    coral_tap_dh tap
    coral_ls_up_xc_x1 LH
    coral_ls_up_lp_x1 LH
    coral_ls_dn_x1 HL
    coral_iso_and_lo_x1 isolation
    coral_ls_up_mirror_x1 LH
    coral_ls_up_fb_x1 LH
    coral_ls_up_kp_x1 LH
    coral_ls_up_nfb_x1 LH
}
# signal pin -> the supply it swings on (Liberty related_power_pin)
set coral_pin_supply {
    coral_tap_dh {}
    coral_ls_up_xc_x1 {A VDD X VDDH}
    coral_ls_up_lp_x1 {A VDD X VDDH}
    coral_ls_dn_x1 {A VDDH X VDD}
    coral_iso_and_lo_x1 {A VDDH ISO VDDH X VDDH}
    coral_ls_up_mirror_x1 {A VDD X VDDH}
    coral_ls_up_fb_x1 {A VDD X VDDH}
    coral_ls_up_kp_x1 {A VDD X VDDH}
    coral_ls_up_nfb_x1 {A VDD X VDDH}
}
# um: a tapless cell's P+Activ within this of a tap's NWell tie, inside the NWell (LU.a)
set coral_tap_reach 20.0
