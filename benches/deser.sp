deser4 and div4 with the word clock hand-over

.include sg13g2_stdcell.spice
.param tlate=0

vsupply vdd 0 {vdd}

* div4 clock from the coarse line
vdivsrc div_src 0 pwl(0 0 0.47n 0 0.5n {vdd} 0.97n {vdd} 1n 0) r=0
xdivbuf1 div_mid div_src vdd 0 sg13g2_inv_2
xdivbuf2 div_clk div_mid vdd 0 sg13g2_inv_4

* bit clocks from the fine line, tlate behind the div4 clock
vclksrc clk_src 0 pwl(0 0 0.47n 0 0.5n {vdd} 0.97n {vdd} 1n 0) r=0 td={tlate}
xclkbuf1 clk_mid clk_src vdd 0 sg13g2_inv_2
xclkbuf2 clk clk_mid vdd 0 sg13g2_inv_4
vclkbsrc clkb_src 0 pwl(0 {vdd} 0.47n {vdd} 0.5n 0 0.97n 0 1n {vdd}) r=0 td={tlate}
xclkbbuf1 clkb_mid clkb_src vdd 0 sg13g2_inv_2
xclkbbuf2 clkb clkb_mid vdd 0 sg13g2_inv_4

* reset released at 3 ns
vrstsrc rst_src 0 pwl(0 {vdd} 3n {vdd} 3.03n 0)
xrstbuf rst_n rst_src vdd 0 sg13g2_inv_1

* slicer outputs, 200 ps after each bit clock edge
vevensrc even_src 0 pwl(
+ 0.000n {vdd} 5.700n {vdd} 5.730n 0 6.700n 0 6.730n {vdd} 11.700n {vdd} 11.730n 0 13.700n 0
+ 13.730n {vdd} 17.700n {vdd} 17.730n 0 18.700n 0 18.730n {vdd} 19.700n {vdd} 19.730n 0 20.700n 0
+ 20.730n {vdd} 23.700n {vdd} 23.730n 0 27.700n 0 27.730n {vdd} 29.700n {vdd} 29.730n 0 30.700n 0
+ 30.730n {vdd} 33.700n {vdd} 33.730n 0 34.700n 0 34.730n {vdd} 35.700n {vdd} 35.730n 0 37.700n 0
+ 37.730n {vdd} 39.700n {vdd} 39.730n 0 42.700n 0 42.730n {vdd} 43.700n {vdd} 43.730n 0 44.700n 0
+ 44.730n {vdd} 45.700n {vdd} 45.730n 0 46.700n 0 46.730n {vdd} 48.700n {vdd} 48.730n 0 53.700n 0
+ 53.730n {vdd} 54.700n {vdd} 54.730n 0 55.700n 0 55.730n {vdd} 59.700n {vdd} 59.730n 0 62.700n 0
+ 62.730n {vdd} 65.700n {vdd} 65.730n 0 66.700n 0 66.730n {vdd} 68.700n {vdd} 68.730n 0 69.700n 0
+ 69.730n {vdd} 71.700n {vdd} 71.730n 0 73.700n 0 73.730n {vdd} 74.700n {vdd} 74.730n 0 76.700n 0
+ 76.730n {vdd} 77.700n {vdd} 77.730n 0 78.700n 0 78.730n {vdd} 79.700n {vdd} 79.730n 0 81.700n 0
+ 81.730n {vdd} 82.700n {vdd} 82.730n 0 86.700n 0 86.730n {vdd} 87.700n {vdd} 87.730n 0 89.700n 0
+ 89.730n {vdd} 92.700n {vdd} 92.730n 0 94.700n 0 94.730n {vdd} 95.700n {vdd} 95.730n 0 96.700n 0
+ 96.730n {vdd} 98.700n {vdd} 98.730n 0 99.700n 0 99.730n {vdd} 100.700n {vdd} 100.730n 0 103.700n 0
+ 103.730n {vdd} 104.700n {vdd} 104.730n 0 107.700n 0 107.730n {vdd} 109.700n {vdd} 109.730n 0 111.700n 0
+ 111.730n {vdd} 113.700n {vdd} 113.730n 0 114.700n 0 114.730n {vdd} 115.700n {vdd} 115.730n 0 116.700n 0
+ 116.730n {vdd} 117.700n {vdd} 117.730n 0 118.700n 0 118.730n {vdd} 119.700n {vdd} 119.730n 0 126.700n 0
+ 126.730n {vdd} 132.700n {vdd} 132.730n 0 133.700n 0 133.730n {vdd} 138.700n {vdd} 138.730n 0 140.700n 0
+ 140.730n {vdd} 144.700n {vdd} 144.730n 0 145.700n 0 145.730n {vdd} 146.700n {vdd} 146.730n 0 147.700n 0
+ 147.730n {vdd} 150.700n {vdd} 150.730n 0 154.700n 0 154.730n {vdd} 156.700n {vdd} 156.730n 0 157.700n 0
+ 157.730n {vdd} 160.700n {vdd} 160.730n 0 161.700n 0 161.730n {vdd} 162.700n {vdd} 162.730n 0 164.700n 0
+ 164.730n {vdd} 166.700n {vdd} 166.730n 0 169.700n 0 169.730n {vdd} 170.700n {vdd} 170.730n 0 171.700n 0
+ 171.730n {vdd} 172.700n {vdd} 172.730n 0 173.700n 0 173.730n {vdd}
+ ) td={tlate}
xevenbuf d_even even_src vdd 0 sg13g2_inv_2
voddsrc odd_src 0 pwl(
+ 0.000n {vdd} 2.200n {vdd} 2.230n 0 3.200n 0 3.230n {vdd} 5.200n {vdd} 5.230n 0 6.200n 0
+ 6.230n {vdd} 8.200n {vdd} 8.230n 0 10.200n 0 10.230n {vdd} 11.200n {vdd} 11.230n 0 13.200n 0
+ 13.230n {vdd} 14.200n {vdd} 14.230n 0 15.200n 0 15.230n {vdd} 16.200n {vdd} 16.230n 0 18.200n 0
+ 18.230n {vdd} 19.200n {vdd} 19.230n 0 23.200n 0 23.230n {vdd} 24.200n {vdd} 24.230n 0 26.200n 0
+ 26.230n {vdd} 29.200n {vdd} 29.230n 0 31.200n 0 31.230n {vdd} 32.200n {vdd} 32.230n 0 33.200n 0
+ 33.230n {vdd} 35.200n {vdd} 35.230n 0 36.200n 0 36.230n {vdd} 37.200n {vdd} 37.230n 0 40.200n 0
+ 40.230n {vdd} 41.200n {vdd} 41.230n 0 44.200n 0 44.230n {vdd} 46.200n {vdd} 46.230n 0 48.200n 0
+ 48.230n {vdd} 50.200n {vdd} 50.230n 0 51.200n 0 51.230n {vdd} 52.200n {vdd} 52.230n 0 53.200n 0
+ 53.230n {vdd} 54.200n {vdd} 54.230n 0 55.200n 0 55.230n {vdd} 56.200n {vdd} 56.230n 0 63.200n 0
+ 63.230n {vdd} 69.200n {vdd} 69.230n 0 70.200n 0 70.230n {vdd} 75.200n {vdd} 75.230n 0 77.200n 0
+ 77.230n {vdd} 81.200n {vdd} 81.230n 0 82.200n 0 82.230n {vdd} 83.200n {vdd} 83.230n 0 84.200n 0
+ 84.230n {vdd} 87.200n {vdd} 87.230n 0 91.200n 0 91.230n {vdd} 93.200n {vdd} 93.230n 0 94.200n 0
+ 94.230n {vdd} 97.200n {vdd} 97.230n 0 98.200n 0 98.230n {vdd} 99.200n {vdd} 99.230n 0 101.200n 0
+ 101.230n {vdd} 103.200n {vdd} 103.230n 0 106.200n 0 106.230n {vdd} 107.200n {vdd} 107.230n 0 108.200n 0
+ 108.230n {vdd} 109.200n {vdd} 109.230n 0 110.200n 0 110.230n {vdd} 112.200n {vdd} 112.230n 0 117.200n 0
+ 117.230n {vdd} 118.200n {vdd} 118.230n 0 119.200n 0 119.230n {vdd} 123.200n {vdd} 123.230n 0 126.200n 0
+ 126.230n {vdd} 129.200n {vdd} 129.230n 0 130.200n 0 130.230n {vdd} 132.200n {vdd} 132.230n 0 133.200n 0
+ 133.230n {vdd} 135.200n {vdd} 135.230n 0 137.200n 0 137.230n {vdd} 138.200n {vdd} 138.230n 0 140.200n 0
+ 140.230n {vdd} 141.200n {vdd} 141.230n 0 142.200n 0 142.230n {vdd} 143.200n {vdd} 143.230n 0 145.200n 0
+ 145.230n {vdd} 146.200n {vdd} 146.230n 0 150.200n 0 150.230n {vdd} 151.200n {vdd} 151.230n 0 153.200n 0
+ 153.230n {vdd} 156.200n {vdd} 156.230n 0 158.200n 0 158.230n {vdd} 159.200n {vdd} 159.230n 0 160.200n 0
+ 160.230n {vdd} 162.200n {vdd} 162.230n 0 163.200n 0 163.230n {vdd} 164.200n {vdd} 164.230n 0 167.200n 0
+ 167.230n {vdd} 168.200n {vdd} 168.230n 0 171.200n 0 171.230n {vdd} 173.200n {vdd} 173.230n 0 175.200n 0
+ 175.230n {vdd}
+ ) td={tlate}
xoddbuf d_odd odd_src vdd 0 sg13g2_inv_2

xdiv div_clk rst_n clk_250 clk_125 vdd 0 div4
xeven d_even clk clk_250 qe3 qe2 qe1 qe0 vdd 0 deser4
xodd d_odd clkb clk_250 qo3 qo2 qo1 qo0 vdd 0 deser4

* the other 30 load_en inputs of the sixteen bits and the logic
cload_en clk_250 0 60f
clogic_250 clk_250 0 50f
clogic_125 clk_125 0 50f

* capture flops of the logic on each q
xcape0 cape0 ncape0 clk_250 qe0 vdd vdd 0 sg13g2_dfrbp_1
xcape1 cape1 ncape1 clk_250 qe1 vdd vdd 0 sg13g2_dfrbp_1
xcape2 cape2 ncape2 clk_250 qe2 vdd vdd 0 sg13g2_dfrbp_1
xcape3 cape3 ncape3 clk_250 qe3 vdd vdd 0 sg13g2_dfrbp_1
xcapo0 capo0 ncapo0 clk_250 qo0 vdd vdd 0 sg13g2_dfrbp_1
xcapo1 capo1 ncapo1 clk_250 qo1 vdd vdd 0 sg13g2_dfrbp_1
xcapo2 capo2 ncapo2 clk_250 qo2 vdd vdd 0 sg13g2_dfrbp_1
xcapo3 capo3 ncapo3 clk_250 qo3 vdd vdd 0 sg13g2_dfrbp_1
cqe0 qe0 0 10f
cqe1 qe1 0 10f
cqe2 qe2 0 10f
cqe3 qe3 0 10f
cqo0 qo0 0 10f
cqo1 qo1 0 10f
cqo2 qo2 0 10f
cqo3 qo3 0 10f

.control
set num_threads=1
setplot const
compose even_bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0
compose odd_bits values 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0
let run = 0

while run < 2
  if run = 1
    alterparam tlate=150p
    reset
  end
  tran 10p 100n

  if run = 0
    meas tran rise250_a when v(clk_250)=0.6 rise=5
    meas tran rise125_a when v(clk_125)=0.6 rise=3
    meas tran rise250_b when v(clk_250)=0.6 rise=6
    meas tran fall125_b when v(clk_125)=0.6 fall=3
    let skew = 1e12 * max(abs(rise125_a - rise250_a), abs(fall125_b - rise250_b))
    echo "div_skew_ps = $&skew"
  end

  linearize v(vdd) v(clk_250) v(qe0) v(qe1) v(qe2) v(qe3) v(qo0) v(qo1) v(qo2) v(qo3)
  let half = mean(v(vdd)) / 2
  let code_even = (v(qe0) gt half) + 2 * (v(qe1) gt half) + 4 * (v(qe2) gt half) + 8 * (v(qe3) gt half)
  let code_odd = (v(qo0) gt half) + 2 * (v(qo1) gt half) + 4 * (v(qo2) gt half) + 8 * (v(qo3) gt half)
  let word_clock = v(clk_250) gt half
  let points = length(time)
  let step = time[1] - time[0]
  let start = 25e-9 / step

  let errors = 0
  let words = 0
  let slack = 1
  let hold = 1
  let last_even = 0
  let last_odd = 0
  let base_even = -1
  let base_odd = -1
  let capture = -1
  let latency_even = 0
  let latency_odd = 0
  let i = 1
  while i < points
    if code_even[i] ne code_even[i - 1]
      let last_even = time[i]
      if capture gt 0
        if time[i] - capture lt hold
          let hold = time[i] - capture
        end
        let capture = -1
      end
    end
    if code_odd[i] ne code_odd[i - 1]
      let last_odd = time[i]
    end
    if (word_clock[i] gt word_clock[i - 1]) and (i gt start)
      let capture = time[i]
      if time[i] - last_even lt slack
        let slack = time[i] - last_even
      end
      if time[i] - last_odd lt slack
        let slack = time[i] - last_odd
      end

      if base_even lt 0
        let b = 0
        while b lt length(even_bits) - 4
          let expect = even_bits[b] + 2 * even_bits[b + 1] + 4 * even_bits[b + 2] + 8 * even_bits[b + 3]
          if (expect eq code_even[i]) and (base_even lt 0) and (b gt time[i] / 1e-9 - 8.5)
            let base_even = b
          end
          let b = b + 1
        end
        let latency_even = last_even - (base_even - 0.3) * 1e-9
      else
        let base_even = base_even + 4
      end
      if base_odd lt 0
        let b = 0
        while b lt length(odd_bits) - 4
          let expect = odd_bits[b] + 2 * odd_bits[b + 1] + 4 * odd_bits[b + 2] + 8 * odd_bits[b + 3]
          if (expect eq code_odd[i]) and (base_odd lt 0) and (b gt time[i] / 1e-9 - 8.5)
            let base_odd = b
          end
          let b = b + 1
        end
        let latency_odd = last_odd - (base_odd + 0.2) * 1e-9
      else
        let base_odd = base_odd + 4
      end

      if base_even + 3 lt length(even_bits)
        let expect = even_bits[base_even] + 2 * even_bits[base_even + 1] + 4 * even_bits[base_even + 2] + 8 * even_bits[base_even + 3]
        let expect_odd = odd_bits[base_odd] + 2 * odd_bits[base_odd + 1] + 4 * odd_bits[base_odd + 2] + 8 * odd_bits[base_odd + 3]
        let errors = errors + (expect ne code_even[i]) + (expect_odd ne code_odd[i])
        let words = words + 2
      end
    end
    let i = i + 1
  end

  let slack_ns = slack * 1e9
  let hold_ns = hold * 1e9
  let latency_even_ns = latency_even * 1e9
  let latency_odd_ns = latency_odd * 1e9
  if run = 0
    echo "errors = $&errors"
    echo "words = $&words"
    echo "q_slack_ns = $&slack_ns"
    echo "q_hold_ns = $&hold_ns"
    echo "latency_even_ns = $&latency_even_ns"
    echo "latency_odd_ns = $&latency_odd_ns"
  else
    echo "errors_late = $&errors"
    echo "words_late = $&words"
    echo "q_slack_late_ns = $&slack_ns"
    echo "q_hold_late_ns = $&hold_ns"
  end
  let run = run + 1
end
.endc

.end
