# Derived figures of the synthetic sweep, written by tests/cases/fit/synthetic.tcl
nfet_rail_w4_l0p5 {vgs_1n 0.1609440396 vgs_10n 0.242545296 gm_1n 2.841353399e-8 i_vgs0 1.010416775e-11}
nfet_dtmos_w4_l0p5 {vgs_1n 0.1267090076 vgs_10n 0.1945260865 gm_1n 3.421660157e-8 i_vgs0 1.280221734e-11 ij_1n 9.985397206e-13 gj_1n 3.889590594e-11}
pfet_rail_w0p42_l8 {vgs_1n 0.3535422063 vgs_10n 0.4924208339 gm_1n 2.012740971e-8 i_vgs0 2.056302989e-13}
pfet_dtmos_w0p42_l8 {vgs_1n 0.2634149374 vgs_10n 0.3750286063 gm_1n 2.570227542e-8 i_vgs0 2.552950329e-13 ij_1n 1.059273952e-12 gj_1n 4.095561536e-11}
