Design notes
============

Each note records a failure met while building the converter, its cause and
the fix that the circuit now carries.

OTA floor current at the fast corner
------------------------------------

The floor device of the OTA tail was first drawn as one ``w=1u l=2u`` NMOS
copying the bias diode. At ff and 85 C that device alone leaks 6 nA with its
gate at vss, and with nbias applied it carried 14.6 nA, against a floor of at
most 5 nA. Long channels leak more than short ones in this kit, and the
narrow copy of a ``w=10u`` diode runs at about one twentieth of its current
rather than one tenth, so no reference current could bring the copy inside
the limit. The floor device was narrowed (see the OTA netlist), which keeps
the floor under 5 nA at the fast corner and leaves well under 1 nA at the
slow corner, where itrack dominates the tail anyway.
