* env_awake: the sequencer's settled state (after RDY: en_bias, en_loop, rel_clamp high;
* boost, park low), driven through kit buffers on the macro's VDD as the sequencer's own
* output cells drive them; pd low through a kit buffer on the drivers' source.
Vhi chi 0 dc {vdd}
Vlo clo 0 dc 0
XBEN en_bias chi vdd 0 sg13g2_buf_1
XBBO boost clo vdd 0 sg13g2_buf_1
XBEL en_loop chi vdd 0 sg13g2_buf_1
XBRC rel_clamp chi vdd 0 sg13g2_buf_1
XBPK park clo vdd 0 sg13g2_buf_1
XBPD pd clo vdrv 0 sg13g2_buf_1
