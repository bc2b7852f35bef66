* no_subckt_empty: nothing but comments
* error here
