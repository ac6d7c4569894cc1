.. Made by doc/figures.py (make datasheet) from the model bench's run at each corner in a sign-off run; do not edit.

8.5 GHz range
-------------

Model phase in degrees against the phase at zero detuning, reference at the range centre. A dash marks a code that does not lock.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 0
     - -60.1
     - -17.1
     - -102.0
     - -99.7
   * - 1
     - -58.8
     - -16.3
     - -100.7
     - -98.4
   * - 2
     - -57.4
     - -15.2
     - -99.4
     - -97.1
   * - 3
     - -55.9
     - -14.1
     - -98.0
     - -95.6
   * - 4
     - -54.4
     - -12.8
     - -96.6
     - -94.1
   * - 5
     - -52.7
     - -11.4
     - -95.0
     - -92.6
   * - 6
     - -51.1
     - -9.9
     - -93.5
     - -91.0
   * - 7
     - -49.3
     - -8.4
     - -91.8
     - -89.3
   * - 8
     - -47.5
     - -6.7
     - -90.1
     - -87.6
   * - 9
     - -45.6
     - -4.9
     - -88.3
     - -85.9
   * - 10
     - -43.7
     - -3.1
     - -86.4
     - -84.1
   * - 11
     - -41.7
     - -1.1
     - -84.4
     - -82.3
   * - 12
     - -39.7
     - 0.9
     - -82.4
     - -80.4
   * - 13
     - -37.6
     - 2.9
     - -80.3
     - -78.4
   * - 14
     - -35.5
     - 5.0
     - -78.3
     - -76.5
   * - 15
     - -33.6
     - 7.0
     - -76.3
     - -74.7
   * - 16
     - -31.7
     - 9.1
     - -74.2
     - -72.8
   * - 17
     - -29.7
     - 11.2
     - -72.1
     - -70.9
   * - 18
     - -27.7
     - 13.4
     - -69.9
     - -68.9
   * - 19
     - -25.7
     - 15.6
     - -67.7
     - -67.0
   * - 20
     - -23.6
     - 17.8
     - -65.5
     - -64.9
   * - 21
     - -21.5
     - 20.0
     - -63.2
     - -62.8
   * - 22
     - -19.4
     - 22.3
     - -60.9
     - -60.7
   * - 23
     - -17.2
     - 24.5
     - -58.5
     - -58.5
   * - 24
     - -14.9
     - 26.8
     - -56.1
     - -56.3
   * - 25
     - -12.7
     - 29.0
     - -53.8
     - -54.0
   * - 26
     - -10.5
     - 31.2
     - -51.5
     - -51.8
   * - 27
     - -8.3
     - 33.3
     - -49.1
     - -49.5
   * - 28
     - -6.1
     - 35.3
     - -46.8
     - -47.3
   * - 29
     - -3.9
     - 37.3
     - -44.5
     - -45.1
   * - 30
     - -1.8
     - 39.3
     - -42.2
     - -42.9
   * - 31
     - 0.4
     - 41.2
     - -39.9
     - -40.6
   * - 32
     - 2.6
     - 43.2
     - -37.5
     - -38.3
   * - 33
     - 4.9
     - 45.1
     - -35.0
     - -35.9
   * - 34
     - 7.2
     - 47.1
     - -32.5
     - -33.6
   * - 35
     - 9.6
     - 49.1
     - -29.9
     - -31.3
   * - 36
     - 12.0
     - 51.1
     - -27.2
     - -28.9
   * - 37
     - 14.5
     - 53.1
     - -24.5
     - -26.4
   * - 38
     - 17.0
     - 55.1
     - -21.7
     - -24.0
   * - 39
     - 19.5
     - 57.0
     - -18.9
     - -21.6
   * - 40
     - 21.9
     - 58.9
     - -16.2
     - -19.3
   * - 41
     - 24.3
     - 60.6
     - -13.5
     - -16.9
   * - 42
     - 26.6
     - 62.3
     - -10.9
     - -14.7
   * - 43
     - 28.8
     - 63.9
     - -8.4
     - -12.6
   * - 44
     - 30.8
     - 65.4
     - -6.0
     - -10.5
   * - 45
     - 32.8
     - 66.8
     - -3.6
     - -8.5
   * - 46
     - 34.7
     - 68.1
     - -1.2
     - -6.5
   * - 47
     - 36.6
     - 69.4
     - 1.1
     - -4.6
   * - 48
     - 38.4
     - 70.7
     - 3.4
     - -2.7
   * - 49
     - 40.1
     - 71.9
     - 5.6
     - -0.9
   * - 50
     - 41.8
     - 73.0
     - 7.7
     - 0.9
   * - 51
     - 43.3
     - 74.1
     - 9.8
     - 2.5
   * - 52
     - 44.8
     - 75.0
     - 11.8
     - 4.1
   * - 53
     - 46.1
     - 76.0
     - 13.7
     - 5.5
   * - 54
     - 47.3
     - 76.8
     - 15.4
     - 7.0
   * - 55
     - 48.5
     - 77.6
     - 17.1
     - 8.3
   * - 56
     - 49.7
     - 78.4
     - 18.8
     - 9.7
   * - 57
     - 50.8
     - 79.2
     - 20.5
     - 11.0
   * - 58
     - 51.9
     - 79.9
     - 22.1
     - 12.2
   * - 59
     - 52.9
     - 80.6
     - 23.7
     - 13.5
   * - 60
     - 53.9
     - 81.2
     - 25.1
     - 14.7
   * - 61
     - 54.9
     - 81.9
     - 26.6
     - 15.8
   * - 62
     - 55.7
     - 82.5
     - 28.0
     - 16.9
   * - 63
     - 56.6
     - 83.0
     - 29.3
     - 17.9

10.5 GHz range
--------------

Model phase in degrees against the phase at zero detuning, reference at the range centre. A dash marks a code that does not lock.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 0
     - -85.3
     - -73.7
     - -110.0
     - -103.4
   * - 1
     - -84.5
     - -73.2
     - -109.1
     - -102.4
   * - 2
     - -83.5
     - -72.5
     - -108.1
     - -101.4
   * - 3
     - -82.5
     - -71.8
     - -107.0
     - -100.2
   * - 4
     - -81.4
     - -71.0
     - -105.8
     - -99.0
   * - 5
     - -80.2
     - -70.2
     - -104.6
     - -97.8
   * - 6
     - -79.0
     - -69.2
     - -103.3
     - -96.4
   * - 7
     - -77.7
     - -68.1
     - -102.0
     - -95.0
   * - 8
     - -76.4
     - -67.0
     - -100.5
     - -93.6
   * - 9
     - -75.0
     - -65.8
     - -99.0
     - -92.1
   * - 10
     - -73.5
     - -64.5
     - -97.4
     - -90.6
   * - 11
     - -72.0
     - -63.1
     - -95.7
     - -88.9
   * - 12
     - -70.4
     - -61.6
     - -93.8
     - -87.2
   * - 13
     - -68.7
     - -60.0
     - -92.0
     - -85.5
   * - 14
     - -67.0
     - -58.4
     - -90.0
     - -83.7
   * - 15
     - -65.4
     - -56.7
     - -88.1
     - -81.9
   * - 16
     - -63.7
     - -55.1
     - -86.1
     - -80.1
   * - 17
     - -62.0
     - -53.4
     - -84.1
     - -78.3
   * - 18
     - -60.3
     - -51.6
     - -82.0
     - -76.4
   * - 19
     - -58.6
     - -49.7
     - -79.8
     - -74.5
   * - 20
     - -56.8
     - -47.8
     - -77.6
     - -72.6
   * - 21
     - -54.9
     - -45.8
     - -75.3
     - -70.5
   * - 22
     - -52.9
     - -43.8
     - -73.0
     - -68.4
   * - 23
     - -50.9
     - -41.6
     - -70.5
     - -66.2
   * - 24
     - -48.8
     - -39.5
     - -68.0
     - -64.0
   * - 25
     - -46.5
     - -37.1
     - -65.5
     - -61.6
   * - 26
     - -44.3
     - -34.8
     - -62.8
     - -59.2
   * - 27
     - -42.0
     - -32.4
     - -60.2
     - -56.7
   * - 28
     - -39.6
     - -30.0
     - -57.5
     - -54.2
   * - 29
     - -37.3
     - -27.6
     - -54.8
     - -51.7
   * - 30
     - -34.9
     - -25.2
     - -52.1
     - -49.2
   * - 31
     - -32.6
     - -22.8
     - -49.4
     - -46.6
   * - 32
     - -30.2
     - -20.4
     - -46.6
     - -44.1
   * - 33
     - -27.8
     - -17.9
     - -43.8
     - -41.5
   * - 34
     - -25.4
     - -15.4
     - -40.9
     - -38.9
   * - 35
     - -22.9
     - -12.7
     - -38.0
     - -36.3
   * - 36
     - -20.3
     - -10.0
     - -35.0
     - -33.6
   * - 37
     - -17.7
     - -7.3
     - -31.9
     - -30.8
   * - 38
     - -15.1
     - -4.6
     - -28.8
     - -28.1
   * - 39
     - -12.4
     - -1.8
     - -25.6
     - -25.3
   * - 40
     - -9.6
     - 1.1
     - -22.3
     - -22.6
   * - 41
     - -6.7
     - 4.0
     - -19.1
     - -19.8
   * - 42
     - -4.0
     - 6.8
     - -15.8
     - -17.0
   * - 43
     - -1.3
     - 9.6
     - -12.4
     - -14.4
   * - 44
     - 1.3
     - 12.3
     - -9.2
     - -11.7
   * - 45
     - 3.9
     - 15.0
     - -6.1
     - -9.0
   * - 46
     - 6.4
     - 17.6
     - -3.1
     - -6.4
   * - 47
     - 8.8
     - 20.0
     - -0.1
     - -4.0
   * - 48
     - 11.1
     - 22.4
     - 2.8
     - -1.7
   * - 49
     - 13.4
     - 24.7
     - 5.7
     - 0.6
   * - 50
     - 15.6
     - 27.0
     - 8.5
     - 2.8
   * - 51
     - 17.8
     - 29.2
     - 11.3
     - 5.0
   * - 52
     - 19.9
     - 31.3
     - 14.0
     - 7.2
   * - 53
     - 22.0
     - 33.4
     - 16.6
     - 9.3
   * - 54
     - 23.9
     - 35.3
     - 19.2
     - 11.3
   * - 55
     - 25.8
     - 37.1
     - 21.7
     - 13.2
   * - 56
     - 27.6
     - 38.9
     - 24.0
     - 15.0
   * - 57
     - 29.2
     - 40.5
     - 26.2
     - 16.7
   * - 58
     - 30.8
     - 42.0
     - 28.4
     - 18.3
   * - 59
     - 32.3
     - 43.5
     - 30.4
     - 19.8
   * - 60
     - 33.8
     - 45.0
     - 32.5
     - 21.4
   * - 61
     - 35.2
     - 46.3
     - 34.4
     - 22.9
   * - 62
     - 36.6
     - 47.7
     - 36.3
     - 24.3
   * - 63
     - 37.9
     - 49.0
     - 38.2
     - 25.7
