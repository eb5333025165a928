/* Test case: each delay is 1 (rise) or 2 (fall), plus a tenth of its row and a hundredth of its column. */
library ("entries") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("th22_1") {
        area : 1;
        pg_pin ("VPWR") {
            pg_type : primary_power;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
        }
        statetable ("A B", "IQ") {
            table : "L L : - : L, L H : - : N, H L : - : N, H H : - : H";
        }
        pin ("IQ") {
            direction : internal;
            internal_node : "IQ";
        }
        pin ("A") {
            direction : input;
        }
        pin ("B") {
            direction : input;
        }
        pin ("Z") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "A";
                when : "B";
                cell_rise ("table") {
                    index_1 ("0.01, 0.1, 0.2, 0.4");
                    index_2 ("1, 2, 5, 10, 50");
                    values ("1.00, 1.01, 1.02, 1.03, 1.04", \
                            "1.10, 1.11, 1.12, 1.13, 1.14", \
                            "1.20, 1.21, 1.22, 1.23, 1.24", \
                            "1.30, 1.31, 1.32, 1.33, 1.34");
                }
            }
            timing () {
                related_pin : "A";
                when : "!B";
                cell_fall ("table") {
                    index_1 ("0.01, 0.1, 0.2, 0.4");
                    index_2 ("1, 2, 5, 10, 50");
                    values ("2.00, 2.01, 2.02, 2.03, 2.04", \
                            "2.10, 2.11, 2.12, 2.13, 2.14", \
                            "2.20, 2.21, 2.22, 2.23, 2.24", \
                            "2.30, 2.31, 2.32, 2.33, 2.34");
                }
            }
            timing () {
                related_pin : "B";
                cell_fall ("table") {
                    index_1 ("0.01, 0.1, 0.2, 0.4");
                    index_2 ("1, 2, 5, 10, 50");
                    values ("2.00, 2.01, 2.02, 2.03, 2.04", \
                            "2.10, 2.11, 2.12, 2.13, 2.14", \
                            "2.20, 2.21, 2.22, 2.23, 2.24", \
                            "2.30, 2.31, 2.32, 2.33, 2.34");
                }
                cell_rise ("table") {
                    index_1 ("0.01, 0.1, 0.2, 0.4");
                    index_2 ("1, 2, 5, 10, 50");
                    values ("1.00, 1.01, 1.02, 1.03, 1.04", \
                            "1.10, 1.11, 1.12, 1.13, 1.14", \
                            "1.20, 1.21, 1.22, 1.23, 1.24", \
                            "1.30, 1.31, 1.32, 1.33, 1.34");
                }
            }
        }
    }
}
