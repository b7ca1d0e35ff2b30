* The cells of bench chain
* lo_buffer
