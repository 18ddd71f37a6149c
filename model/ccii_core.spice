* the model in the core's place, with the same pins; its parameters are global .params
.subckt ccii_core vdd vss iref y x z vrst trim5 trim4 trim3 trim2 trim1 trim0
nmodel vdd vss y x z trim5 trim4 trim3 trim2 trim1 trim0 ccii_model
* the reference pin sits near the bias block's 0.83 V at 10 uA
riref iref vss 83k
.ends

.model ccii_model ccii_va g_hf={g_hf} f_z={f_z} f_f={f_f} g_dc={g_dc} c_x={c_x}
+ av={av} y_ref={y_ref} vos={vos} w0={w0} w1={w1} w2={w2} w3={w3} w4={w4} w5={w5}
+ ai={ai} f_c={f_c} iz0={iz0} in_white={in_white} e_n={e_n}
+ in_low={in_low} f_low={f_low} i_supply={i_supply}
