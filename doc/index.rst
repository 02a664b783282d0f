sitesync reference manual
=========================

sitesync is a SKY130 standard-cell library on its own 12-track row for the
crossings between slow always-on domains and fast core domains.

.. toctree::
   :maxdepth: 1

   template
   cells
   sizing
   drive
   characterisation
   metastability
   leakage
   clock_energy
   tau_estimate
   block
   design_review
