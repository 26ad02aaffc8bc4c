#!/bin/sh
# ------------------------------------------------------------------------------
# lecture_ngspice.sh  stand-in ngspice, logging starts, faults on request
# ------------------------------------------------------------------------------

if [ "$1" = "--version" ]; then
    echo "** ngspice-45 : Circuit level simulation program"
    exit 0
fi

# each start is logged when LECTURE_STARTS names a file
if [ -n "$LECTURE_STARTS" ]; then
    echo start >> "$LECTURE_STARTS"
fi

# LECTURE_FAULT picks the fault: garbled prints an unreadable Elmore value, missing prints none,
# and without a fault every measure is answered
while read -r line; do
    case "$line" in
        "echo "*)
            echo "${line#echo }" ;;
        "meas tran "*_elmore*)
            name=$(echo "$line" | cut -d' ' -f3)
            case "$LECTURE_FAULT" in
                garbled)
                    echo "$name          =  5.0#000e-10 from=  0.00000e+00 to=  2.00000e-08" ;;
                missing) ;;
                *)
                    echo "$name          =  5.000000e-10 from=  0.00000e+00 to=  2.00000e-08" ;;
            esac ;;
        "meas tran "*)
            name=$(echo "$line" | cut -d' ' -f3)
            echo "$name          =  6.931472e-10 targ=  6.936472e-10 trig=  5.000000e-13" ;;
        quit)
            exit 0 ;;
    esac
done
