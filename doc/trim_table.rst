.. made by flow/model_records.tcl (make records-model); edit the script, not this file

These corners come from the real-number model, with its parameters from block
runs on the extracted cells as described in the model records. At each corner
and temperature the chain's resistance is taken from the block
deck at trim codes 0 to 7, and the model's high-pass corner is measured with the
other parameters from code 4. The chosen code is the one whose corner lies
nearest 250 Hz. Each table is one run,
`signoff sim flow/model_records.toml model_trim --corner CORNER --at temp=0,10,20,30,40,50,60,70`,
which keeps the corner's process, supply and resistor and capacitor corners at
every temperature.

tt, 1.8 V
~~~~~~~~~

.. list-table:: Model high-pass corner (Hz), --corner tt
   :header-rows: 1

   * - Temperature (C)
     - Code 0
     - Code 1
     - Code 2
     - Code 3
     - Code 4
     - Code 5
     - Code 6
     - Code 7
     - Chosen code
     - Corner at it (Hz)
   * - 0
     - 160.5
     - 186.4
     - 212.1
     - 237.8
     - 263.2
     - 288.6
     - 313.7
     - 338.8
     - 3
     - 237.8
   * - 10
     - 157.7
     - 183.2
     - 208.6
     - 233.8
     - 258.9
     - 283.8
     - 308.6
     - 333.2
     - 4
     - 258.9
   * - 20
     - 155.0
     - 180.0
     - 205.0
     - 229.8
     - 254.5
     - 279.0
     - 303.4
     - 327.7
     - 4
     - 254.5
   * - 30
     - 152.3
     - 176.9
     - 201.4
     - 225.8
     - 250.1
     - 274.3
     - 298.3
     - 322.2
     - 4
     - 250.1
   * - 40
     - 149.7
     - 173.9
     - 198.0
     - 222.0
     - 245.8
     - 269.6
     - 293.2
     - 316.7
     - 4
     - 245.8
   * - 50
     - 147.2
     - 171.1
     - 194.7
     - 218.3
     - 241.8
     - 265.2
     - 288.4
     - 311.5
     - 4
     - 241.8
   * - 60
     - 145.3
     - 168.7
     - 192.0
     - 215.2
     - 238.2
     - 261.2
     - 284.0
     - 306.8
     - 5
     - 261.2
   * - 70
     - 144.5
     - 167.5
     - 190.4
     - 213.1
     - 235.8
     - 258.4
     - 280.8
     - 303.1
     - 5
     - 258.4

ss, 1.62 V, res and cap high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Model high-pass corner (Hz), --corner ss_cold
   :header-rows: 1

   * - Temperature (C)
     - Code 0
     - Code 1
     - Code 2
     - Code 3
     - Code 4
     - Code 5
     - Code 6
     - Code 7
     - Chosen code
     - Corner at it (Hz)
   * - 0
     - 140.4
     - 163.1
     - 185.8
     - 208.2
     - 230.6
     - 252.9
     - 275.0
     - 296.9
     - 5
     - 252.9
   * - 10
     - 137.9
     - 160.3
     - 182.6
     - 204.7
     - 226.7
     - 248.6
     - 270.4
     - 292.0
     - 5
     - 248.6
   * - 20
     - 135.5
     - 157.5
     - 179.4
     - 201.2
     - 222.9
     - 244.4
     - 265.9
     - 287.1
     - 5
     - 244.4
   * - 30
     - 133.1
     - 154.8
     - 176.3
     - 197.8
     - 219.1
     - 240.3
     - 261.4
     - 282.3
     - 5
     - 240.3
   * - 40
     - 130.9
     - 152.2
     - 173.3
     - 194.4
     - 215.4
     - 236.3
     - 257.0
     - 277.6
     - 6
     - 257.0
   * - 50
     - 128.8
     - 149.7
     - 170.5
     - 191.3
     - 211.9
     - 232.4
     - 252.8
     - 273.0
     - 6
     - 252.8
   * - 60
     - 127.1
     - 147.7
     - 168.2
     - 188.5
     - 208.8
     - 229.0
     - 249.0
     - 268.9
     - 6
     - 249.0
   * - 70
     - 126.5
     - 146.7
     - 166.8
     - 186.8
     - 206.7
     - 226.5
     - 246.2
     - 265.7
     - 6
     - 246.2

ff, 1.98 V, res and cap low
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Model high-pass corner (Hz), --corner ff_cold
   :header-rows: 1

   * - Temperature (C)
     - Code 0
     - Code 1
     - Code 2
     - Code 3
     - Code 4
     - Code 5
     - Code 6
     - Code 7
     - Chosen code
     - Corner at it (Hz)
   * - 0
     - 185.1
     - 214.7
     - 244.2
     - 273.5
     - 302.7
     - 331.6
     - 360.4
     - 389.1
     - 2
     - 244.2
   * - 10
     - 181.9
     - 211.1
     - 240.1
     - 268.9
     - 297.6
     - 326.1
     - 354.5
     - 382.7
     - 2
     - 240.1
   * - 20
     - 178.7
     - 207.4
     - 235.9
     - 264.3
     - 292.5
     - 320.6
     - 348.5
     - 376.3
     - 2
     - 235.9
   * - 30
     - 175.5
     - 203.7
     - 231.8
     - 259.7
     - 287.5
     - 315.1
     - 342.6
     - 369.9
     - 3
     - 259.7
   * - 40
     - 172.5
     - 200.2
     - 227.8
     - 255.2
     - 282.5
     - 309.6
     - 336.7
     - 363.5
     - 3
     - 255.2
   * - 50
     - 169.6
     - 196.8
     - 223.9
     - 250.9
     - 277.7
     - 304.4
     - 331.0
     - 357.4
     - 3
     - 250.9
   * - 60
     - 167.3
     - 194.1
     - 220.7
     - 247.1
     - 273.5
     - 299.8
     - 325.8
     - 351.8
     - 3
     - 247.1
   * - 70
     - 166.3
     - 192.6
     - 218.7
     - 244.7
     - 270.6
     - 296.3
     - 322.0
     - 347.5
     - 3
     - 244.7

