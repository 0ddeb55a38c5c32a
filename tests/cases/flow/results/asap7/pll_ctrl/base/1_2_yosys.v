module pll_ctrl (ref_clk, up, dn);
 BUFx12_ASAP7_75t_R \u_lock_detect.u_dn_delay.g_stage[0].u_stage  (.A(dn),
    .Y(\u_lock_detect.u_dn_delay.chain[1] ));
 BUFx12_ASAP7_75t_R \u_lock_detect.u_dn_delay.g_stage[1].u_stage  (.A(\u_lock_detect.u_dn_delay.chain[1] ),
    .Y(\u_lock_detect.dn_late ));
 BUFx12_ASAP7_75t_R \u_lock_detect.u_up_delay.g_stage[0].u_stage  (.A(up),
    .Y(\u_lock_detect.u_up_delay.chain[1] ));
 BUFx12_ASAP7_75t_R \u_lock_detect.u_up_delay.g_stage[1].u_stage  (.A(\u_lock_detect.u_up_delay.chain[1] ),
    .Y(\u_lock_detect.up_late ));
endmodule
