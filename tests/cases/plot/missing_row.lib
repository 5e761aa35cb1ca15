/* A small library for the plot tests, written by hand in the form of the libraries that Tilk writes. */
library ("small_iso__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("small_iso") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("SLEEP") {
            capacitance : 0.0030000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 1.0");
                    index_2("0.001, 0.1");
                    values("0.0045000000, 0.0051000000", \
                        "0.0061000000, 0.0071000000");
                }
            }
            max_capacitance : 0.1000000000;
            timing () {
                cell_fall ("del_1_2_3") {
                    index_1("0.0100000000, 1.0000000000");
                    index_2("0.0010000000, 0.0500000000, 0.1000000000");
                    values("10.0000000000, 13.0000000000, 16.0000000000", \
                        "12.0000000000, 16.5000000000, 20.0000000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("1.0000000000, 1.1000000000, 1.4000000000", \
                        "1.1500000000, 1.3500000000, 2.0000000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.3000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0200000000, 0.1000000000");
                    values("5.0000000000, 6.0000000000, 8.0000000000", \
                        "5.5000000000, 6.8000000000, 8.6000000000", \
                        "6.1000000000, 7.2000000000, 9.0000000000");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.5000000000, 0.6000000000, 0.8000000000", \
                        "0.5200000000, 0.6300000000, 0.8500000000", \
                        "0.5500000000, 0.7000000000, 0.9000000000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!SLEEP";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0200000000, 0.2000000000, 0.5000000000");
                    index_2("0.0020000000, 0.0300000000, 0.1000000000");
                    values("11.0000000000, 14.0000000000, 18.0000000000", \
                        "11.5000000000, 15.0000000000, 19.0000000000", \
                        "12.5000000000, 16.0000000000, 19.5000000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0200000000, 0.5000000000");
                    index_2("0.0020000000, 0.1000000000");
                    values("1.1000000000, 1.7000000000", \
                        "1.3000000000, 1.9000000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0200000000, 0.2000000000, 0.5000000000");
                    index_2("0.0020000000, 0.0500000000, 0.1000000000");
                    values("5.2000000000, 7.0000000000, 8.8000000000", \
                        "5.6000000000, 7.4000000000, 8.9000000000", \
                        "6.0000000000, 7.7000000000, 8.9500000000");
                }
                related_pin : "SLEEP";
                rise_transition ("del_1_2_2") {
                    index_1("0.0200000000, 0.5000000000");
                    index_2("0.0020000000, 0.1000000000");
                    values("0.6000000000, 0.8500000000", \
                        "0.6500000000, 0.8800000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
            }
        }
    }
}
