* The cells of bench s11
* lo_buffer
