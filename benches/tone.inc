* -----------------------------------------------------------------------------
* tone.inc    Coherent differential tone for the fixture
* -----------------------------------------------------------------------------
* The deck sets fin and swing (differential peak to peak).

vsigp   sigp 0 sin({common} {swing/4} {fin} 0 0 0)
vsign   sign 0 sin({common} {-swing/4} {fin} 0 0 0)
