.. ---------------------------------------------------------------------------
.. design_review.rst   Review findings and the runs that cover them
.. ---------------------------------------------------------------------------
placeholder
